# The made-up runs' configuration: no rows of the project's own.
