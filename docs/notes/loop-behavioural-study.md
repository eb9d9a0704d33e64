# loop: the behavioural loop, as a study

What was run, and in what order: the loop bench's flow (presets, open-loop pass, closed-loop pass,
lock figures) was first brought up on the transistor blocks as they were finished, and the faults it
met are the other loop-* notes here. Afterwards one study ran the same bench with six blocks
behavioural (pfd, cp, vco, phase_buf, dtc, bias from circuits/behavioural/; the divider, the filter
and the lanes' loads as transistors), `RUDI_BEHAVIOURAL=pfd,cp,vco,phase_buf,dtc,bias signoff sim
signoff/rudi.toml loop --corner tt --out build/signoff/rudi.study.beh_all`, with 100 reference cycles:
initial phase error 139.8 ps, phase_error_ps 35.3, freq_error_ppm 13.4, 8.7 minutes for the closed-loop
pass. It misses the 25 ps only because the behavioural VCO's gain (1.0 GHz/V) is half the transistor
VCO's, for which the filter is sized, so its loop is slower. A block-by-block swap (one block to
transistors at a time) was not run. Behavioural figures are never sign-off figures.
