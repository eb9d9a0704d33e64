# model/params: the loop model's parameter files, one a corner

Generated files: each CORNER.json is written by bench `model` (benches/model.py) from the blocks it
measures on the schematic at that corner (tuning curves of every band, pump currents per code, PFD
pulse, DTC delay of every code, early threshold, hold level, and the noise estimates); do not edit
them by hand. `benches/model.py --write-params` writes them here; the committed ones are copies of
the files that the clean-clone CI run of the commit before them wrote in its run folders
(build/signoff/rudi-w1/spec/model/CORNER/model/params/; build/signoff/rudi/ before the wire-load
switch named the run for its factor). They are at the corners' own wire loads: `--write-params`
refuses another RUDI_WIRES than 1. Every run of bench `model` makes and uses its own; the logic
bench reads tt.json from here.
The package (pyproject.toml) installs them as package data, and its command line
(`python -m model CORNER F_GHZ`, model/cli.py) reads them from the installed package.
