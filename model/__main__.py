"""`python -m model CORNER F_GHZ [--to F2_GHZ] [--plots DIR]`: the loop model at one corner and
output frequency (model/cli.py)."""
import sys

from model.cli import main

sys.exit(main(prog="python -m model"))
