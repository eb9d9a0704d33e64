# dtc: TSPC retiming flop glitched on every clk edge

- What broke: with the flop's third stage (mf7..mf9) at 2 fins and its second stage (mf5, mf6) at
  1 fin, qb dipped to 0.14 V on every rising clk edge while div was low (benches/dtc.py deck at tt,
  waveform of xdtc.qb), enough to pulse q and the latch's set stack.
- Cause: the classic TSPC race: when clk rises with div low, stage 2 has to discharge fy while stage 3
  is already pulling qb down through its clk device; a strong stage 3 wins for a few ps.
- Fix: stage 2 at 3 fins, stage 3 at 1 fin. qb now stays above 0.5 V on those edges (same deck, tt)
  and q stays below 0.01 V.
