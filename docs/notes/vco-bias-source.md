# vco: the development bias source was a voltage source

- What broke: in the first stand-alone sizing decks the ring tuned little and ran fast at the bottom
  of the vctrl range: band 15 at tt went from 2.42 to 2.55 GHz over vctrl = 0.15 .. 0.55 V, against
  1.94 GHz (at 0.10 V) to 2.37 GHz (at 0.55 V) once the bias cell fed ib (same ring).
- Cause: the stand-in for the 10 uA bias was written `vib vddv ib dc 10u`, a 10 uV voltage source,
  so the ib diode's gate sat at the supply instead of at about 0.38 V (the bias cell into a 1-fin
  nmos_slvt l=40n diode gave 11.2 uA and 0.376 V at tt, an operating-point run).
- Fix: the decks use the bias cell (circuits/bias.sp) for ib, as the finished bench does.
