# loop: runs in parallel lost the device model

- What broke: the loop bench's preset runs (up to four ngspice runs at once in one folder) failed at
  random with "Unknown model type bsimcmg_va" and "Unable to find definition of model nmos_slvt".
- Cause: each run rewrote the folder's .spiceinit (which loads the BSIM-CMG OSDI model) while
  another ngspice was starting and reading it, so that run saw an empty file and no model.
- Fix: benches/spice.py writes .spiceinit once a folder, under a lock, as a whole file renamed into
  place.
