# model/params: the loop model's parameter files, one a corner

Generated files: each CORNER.json is written by bench `model` (benches/model.py) from the blocks it
measures on the schematic at that corner (tuning curves of every band, pump currents per code, PFD
pulse, DTC delay of every code, early threshold, hold level, and the noise estimates); do not edit
them by hand. `benches/model.py --write-params` writes them here; the committed ones are copies of
the files that one clean-clone CI run wrote in its run folders
(build/signoff/rudi-w1/spec/model/CORNER/model/params/), made by `make params-run RUN=...
COMMIT=...` (benches/params_from_run.py), which checks each file and adds the key "run" naming
that run. Those committed now are from bench model of the clean-clone CI run of commit 8bac80a at tt and
ss_hot, and at ff_cold from `signoff sim signoff/rudi.toml model --corner ff_cold` on commit
b2379bd (the same circuits: in that CI run bench model's operating point failed at ff_cold in two
decks, which b2379bd's retry of the operating point mends), copied at commit 47d4c9c (the bias cell
with a diode under its reference device, the VCO's footers at 40 / 53 fins, the DTC's mirror at 55
fins), on which the logic bench's listed misses were read (tests/cases/logic_listed_misses.txt).
Before them: the CI run of e9f0912 (the matched core, the bias cell before), of 411a474 (the
circuits before the matched core), and before that f90302c (no run named in the file). The files
of the CI run of 6006bc4 (the matched core) were copied once and taken back, as the calibration
of then gave the logic bench unlisted misses on them. They are at the corners' own wire loads: `--write-params`
refuses another RUDI_WIRES than 1. Every run of bench `model` makes and uses its own; the logic
bench reads tt.json from here.
The package (pyproject.toml) installs them as package data, and its command line
(`python -m model CORNER F_GHZ`, model/cli.py) reads them from the installed package.

noise.vco is the VCO's phase noise at the noise point (noise_point: the band nearest mid range at
3.59375 GHz); noise.vco_points, written by the bench since it measures the VCO's noise at the ends
of the vctrl range as well, holds every point measured in that band (band, vctrl_v, f_osc_hz,
s_phi_white, s_phi_flicker, s_phi_flicker_bias, flicker_by_class, and the VCO's and phase
buffers' supply power p_vco_w, p_buf_w), and each output frequency of the jitter estimate takes
the point nearest its vctrl (model/noise.py vco_point). A file without vco_points (the committed
ones until a CI run writes them anew) gives every output frequency the one point noise.vco.
R1's thermal noise needs no figure of its own: it is 4 k T R1 from temp_c and lpf.r1_ohm.

cp.bal_bits, cp.bal_mid, cp.bal_step and, where written, cp.bal_ratio are the pump's balance trim
(circuits/cp.sp bal0..bal5), written by bench model_mismatch (benches/model.py --mismatch), not by
bench model (its rows take the Plant without the trim: benches/model.py TRIM_NOTE), so the committed
files have none; where a file has them they were written by the bench since it measures the trim in its own run (the
up current at every trim code at the lock point's pump code and 0.375 V, benches/model.py
bal_fit; the measurement and which form the model takes are in the file's notes): bal_step is
the mean step a code between the end codes, bal_ratio every code's up current over the mid
code's, which the Plant takes in place of the step where the trim is not linear enough for one
step. A file with cp.bal_bits must give bal_step and bal_mid (model/loop.py check_params); a file
without them (the committed ones until a run writes them anew) is of a pump without the trim, and
the balance word moves nothing in the model.
