"""RUDI loop model and measurements (numpy).

measure: edge times of sampled waveforms and the lock figures (phase and frequency error).
"""
