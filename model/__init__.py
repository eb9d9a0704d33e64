"""RUDI loop model and measurements (numpy, scipy).

loop      the edge-by-edge time-domain loop model (Plant), driven by the logic's Python mirror
          (ctrl) or by cocotb; the first-order accumulator of rudi_accum (Accumulator).
linear    the loop's linear design view: continuous and sampled loop gain from a parameter file.
noise     the random-jitter estimate from .noise and the oscillator's ISF through the loop, and
          its time-domain cross-check with the Plant's seeded noise.
rows      the specification's model rows from a parameter file (model/params/CORNER.json).
measure   edge times of sampled waveforms, edge pairing, the lock figures.
spectrum  integrated jitter (from a PSD, from edge times) and the largest spur.
step      the phase-step trajectory, step_mismatch_pct, and the model's run from the loop bench's
          presets.
ctrl      the Python mirror of rtl/rudi_ctrl.sv; spacing: the phase-spacing measurement.
cli       the command line (`python -m model CORNER F_GHZ`, `rudi-model`): cold start, rate change,
          jitter estimate and spur at one corner and output frequency; plots: its figures.
params/   the parameter files per corner (package data of the installed package).
"""
