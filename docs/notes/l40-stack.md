# l = 40n devices against two 20 nm gates in series

Cause. ASAP7 draws one gate length, 20 nm: a longer gate is drawn as gates in series, and the
kit's model card is fitted near 21 nm (its `l = 2.1e-008`), so a single l = 40n instance is an
extrapolation of the card to a length it was not fitted at. The device tables and the datasheet's
area already counted l = 40n as two gates in series, while the circuits simulated one long device.

Method. characterise/sweep.py now writes section 5 of characterise/tables/{tt,ss_hot,ff_cold}.md:
each flavour's l = 40n nfin = 1 device against a stack of two l = 20n nfin = 1 devices with a
common gate, with the ratio stack / single, at |vds| = vdd/2: gm/Id and gm/gds at 0.3 to 10 uA/fin
(5a), the drain current noise at 100 kHz and its flicker part (5b), the constant-current threshold
and Ion (5c), and MOS capacitors of l = 40n nfin = 1 against l = 20n nfin = 2 (5d). Each l = 40n
device of circuits/*.sp and benches/drivers.sp is judged below on what its header says its size
rests on: it "differs" when the stack is more than 10 % away from the single device in that
quantity at any corner. Figures are single / stack from section 5 (schematic device runs of the
script), at the device's own current density where a row has it (otherwise the nearest rows).

Findings of section 5, every flavour and corner: the stack's threshold is within 4 % (0.2 to
4.2 mV higher); its gm/Id is 0.73 to 0.89 times the single device's from 1 to 10 uA/fin (so its
vgs at a current is 2 to 15 % higher); its Ion is 0.68 to 0.80 times; its gm/gds moves either way
(0.60 to 1.18 times, the pmos lower); the drain current's flicker at equal current is 0.86 to
1.01 times (within 10 % but for pmos at ss_hot, 0.86 to 0.89), while the gate-referred noise is
1.02 to 1.37 times higher (lower gm). A MOS capacitor of two 20 nm gates side by side has twice
the off (overlap and fringe) capacitance of the l = 40n device (2.00 at every corner), 1.23 to
1.46 times its mean on capacitance, and the same on-off step within 6 % (0.99 to 1.06).

## Verdicts

Rows: "rvt 5u" is section 5a's row "CORNER nmos_rvt l=40n/stack id=5u vds=vdd/2", and so on.

| device (block) | its size rests on | tt single / stack | ss_hot single / stack | ff_cold single / stack | verdict |
|---|---|---|---|---|---|
| mn1 (bias), nmos_slvt 2 fins, 5 uA/fin | vgs (headroom under 0.665 V), gm/Id and output resistance of the core | vgs 0.305 / 0.333 V, gm/Id 12.7 / 10.0 | 0.323 / 0.356 V, 9.8 / 7.8 | 0.289 / 0.313 V, 15.8 / 12.2 | differs (vgs +10.2 % at ss_hot, gm/Id 0.77 to 0.80) |
| mn2 (bias), nmos_slvt 8 fins, 1.25 uA/fin | as mn1 (K = 4), output resistance | "slvt 1u": gm/Id 24.8 / 21.8, gm/gds 90.7 / 89.6 | 19.7 / 17.5, 70.5 / 76.4 | 29.7 / 26.0, 106.0 / 96.2 | differs (gm/Id 0.88 to 0.89) |
| mp3..mp7 (bias), pmos_slvt 4 fins, 2.5 uA/fin | vgs (header), and as 1:1 mirrors their output resistance | vgs 0.289 / 0.307 V, gm/gds 43.6 / 38.6 | 0.285 / 0.310 V, 22.5 / 23.8 | 0.287 / 0.301 V, 64.5 / 43.6 | differs (vgs within 8.8 %, gm/gds 0.68 at ff_cold) |
| ms1 (bias), nmos_rvt 1 fin | threshold (off under 0.1 V) and the start current at 0.7 V | vth 0.273 / 0.275 V, Ion 28.2 / 20.0 uA | 0.248 / 0.251 V, 18.1 / 13.1 | 0.283 / 0.285 V, 42.9 / 29.6 | differs in the start current (0.69 to 0.72), threshold within 1.5 % |
| ms2 (bias), nmos_rvt 1 fin | drive of a switch | Ion 28.2 / 20.0 uA | 18.1 / 13.1 | 42.9 / 29.6 | differs (0.69 to 0.72) |
| mpoff (bias), pmos_rvt 1 fin | drive of a switch that holds pg at vdd | Ion 21.1 / 15.5 uA | 12.6 / 9.75 | 35.2 / 24.0 | differs (0.68 to 0.77) |
| mn0 (cp), nmos_slvt 4 fins, 2.5 uA/fin | vgs and gm/Id (the sources' Vdsat for 0.15 V headroom) | vgs 0.260 / 0.276 V, gm/Id 17.9 / 14.8 | 0.264 / 0.284 V, 14.1 / 11.8 | 0.252 / 0.266 V, 21.7 / 17.8 | differs (gm/Id 0.82 to 0.84) |
| mnsrc, mnx0, mnx1 (cp), nmos_slvt 16 / 4 / 8 fins, 2.5 uA/fin | the same density as mn0 (Vdsat), output resistance (up/dn match) | gm/Id 17.9 / 14.8, gm/gds 65.7 / 68.7 | 14.1 / 11.8, 47.5 / 53.6 | 21.7 / 17.8, 80.6 / 77.0 | differs (gm/Id 0.82 to 0.84, gm/gds 1.13 at ss_hot) |
| mpsrc, mpx0, mpx1 (cp), pmos_slvt 32 / 8 / 16 fins, 1.25 uA/fin | vgs and Vdsat (a source down to 0.165 V), output resistance | "slvt 1u": vgs 0.233 / 0.242 V, gm/Id 19.4 / 17.1, gm/gds 73.5 / 53.0 | 0.209 / 0.223 V, 14.6 / 13.0, 47.9 / 45.3 | 0.242 / 0.249 V, 24.1 / 21.1, 87.9 / 52.6 | differs (gm/Id 0.88, gm/gds 0.60 to 0.95) |
| mnr, mnrx0, mnrx1, mpr, mprx0, mprx1 (cp) | the replica at 1/4: the same rows as the sources | as mnsrc and mpsrc | as mnsrc and mpsrc | as mnsrc and mpsrc | differs (as the sources) |
| mna, mnb (cp), nmos_rvt 4 fins, up to 1.25 uA/fin | vgs (the tail node low) and the amplifier's gain gm / (gds(mnb) + gds(mplb)) | "rvt 1u": vgs 0.348 / 0.357 V, gm/Id 23.9 / 21.1, gm/gds 87.2 / 91.5 | 0.343 / 0.355 V, 18.9 / 16.8, 66.5 / 76.1 | 0.346 / 0.354 V, 28.7 / 25.2, 103.3 / 99.8 | differs (gm/Id 0.88 to 0.89, gm/gds 1.14 at ss_hot) |
| mnt (cp), nmos_slvt 4 fins, 2.5 uA/fin | the amplifier's current at little drain voltage | gm/Id 17.9 / 14.8, gm/gds 65.7 / 68.7 | 14.1 / 11.8, 47.5 / 53.6 | 21.7 / 17.8, 80.6 / 77.0 | differs (gm/Id 0.82 to 0.84) |
| mpla, mplb (cp), pmos_lvt 3 fins, about 1.7 uA/fin | oa's level (vgs) and the amplifier's gain (gds) | "lvt 2.5u": vgs 0.351 / 0.370 V, gm/gds 42.6 / 38.3; "1u": 72.5 / 53.1 | 0.349 / 0.374 V, 21.8 / 23.2; 46.8 / 45.0 | 0.349 / 0.363 V, 63.6 / 43.7; 87.4 / 52.8 | differs (gm/gds 0.60 to 0.69 at ff_cold; vgs within 7.2 %) |
| mht, mhd (cp), nmos_lvt 4 fins | the park level (vgs of the diode mhd) and the settling drive | "lvt 1u": vgs 0.279 / 0.288 V, Ion 35.0 / 25.3 uA | 0.273 / 0.284 V, 23.5 / 17.2 | 0.278 / 0.286 V, 51.2 / 36.2 | differs in drive (0.71 to 0.73), park level within 4 % |
| mrst (dtc), pmos_rvt 1 fin | drive: weak against the 4 + 4-fin set stack | Ion 21.1 / 15.5 uA | 12.6 / 9.75 | 35.2 / 24.0 | differs (0.68 to 0.77): converted |
| mid (dtc), nmos_rvt 2 fins, 5 uA/fin | gm/Id and gm/gds of the mirror's diode | "rvt 5u": gm/Id 12.3 / 9.7, gm/gds 41.7 / 46.7 | 9.4 / 7.6, 25.7 / 27.9 | 15.3 / 12.0, 56.5 / 59.8 | differs (gm/Id 0.78 to 0.81): converted |
| mim (dtc), nmos_rvt 10 fins, 5 uA/fin | output resistance (and its gm, which passes the filter's noise) | gm/gds 41.7 / 46.7, gm/Id 12.3 / 9.7 | 25.7 / 27.9, 9.4 / 7.6 | 56.5 / 59.8, 15.3 / 12.0 | differs (gm/gds 1.12 at tt, gm 0.78 to 0.81): converted |
| mp*, mn* (vco ring), pmos_lvt / nmos_lvt 64 fins | flicker (the longer gate) and drive (the range) | flicker "lvt 10u" n 0.968, p 0.949 (stack / single); Ion n 35.0 / 25.3, p 26.7 / 19.8 uA | n 0.930, p 0.904; n 23.5 / 17.2, p 16.3 / 12.7 | n 1.007, p 0.997; n 51.2 / 36.2, p 43.2 / 29.8 | differs in drive (0.69 to 0.78); flicker at equal current within 10 % (pmos 0.88 at 5u, ss_hot): converted |
| mlp* (vco latch), pmos_lvt 32 fins | drive, against the ring's pmos | Ion 26.7 / 19.8 uA | 16.3 / 12.7 | 43.2 / 29.8 | differs (0.69 to 0.78): converted |
| mvp* (vco band), pmos_slvt 72 .. 576 fins, MOS capacitors | capacitance: the on-off step and the off capacitance | 5d, aF per fin-gate pair: off 22.6 / 45.1, on 79.1 / 103.0, step 56.5 / 57.9 | 21.2 / 42.3, 67.6 / 91.5, 46.4 / 49.2 | 24.0 / 48.0, 99.5 / 122.5, 75.5 / 74.5 | differs (off x 2.00, on x 1.23 to 1.35; step within 6 %): converted to l = 20n with twice the fins |
| mft (vco), nmos_slvt 24 fins, gate vctrl | its current over the vctrl range | Ion 40.1 / 29.7 uA, "slvt 10u" vgs 0.373 / 0.422 V | 27.8 / 20.6, 0.413 / 0.473 | 57.0 / 41.7, 0.343 / 0.384 | differs (0.73 to 0.74): converted |
| mfm (vco), nmos_slvt 16 fins, about 10 uA/fin | the mirrored current and its gm (the bias noise it passes) | "slvt 10u": gm/Id 8.2 / 6.1 | 6.0 / 4.5 | 10.5 / 7.7 | differs (0.73 to 0.75): converted |
| mfd (vco), nmos_slvt 1 fin, 10 uA/fin | vgs (the bias mirror's headroom) | vgs 0.373 / 0.422 V | 0.413 / 0.473 | 0.343 / 0.384 | differs (+12 to +15 %): converted |
| mfo (vco), nmos_rvt 40 fins, gate vdd | its current at vgs = vdd | Ion 28.2 / 20.0 uA | 18.1 / 13.1 | 42.9 / 29.6 | differs (0.69 to 0.72): converted |
| ib_sink (benches/drivers.sp), nmos_rvt 2 fins, 5 uA/fin | as the blocks end their ib ports: vgs and the 1/gm it loads a bias output with | "rvt 5u": vgs 0.441 / 0.468 V, gm/Id 12.3 / 9.7 | 0.462 / 0.495, 9.4 / 7.6 | 0.422 / 0.446, 15.3 / 12.0 | differs (gm 0.78 to 0.81; vgs within 7.1 %): converted |

Every l = 40n device differs by more than 10 % in what its size rests on. The pump's and the bias
cell's (cp.sp, bias.sp) were left as they were here (not restacked); since commit da1ddd6 both
are the designs for per-fin mismatch, every gate 20 nm (docs/notes/cp-self-balanced.md,
docs/notes/bias-mismatch.md); the PFD's devices are all 20 nm gates.

## What was converted

- circuits/dtc.sp: mrst, mid and mim, each two l = 20n devices of its fins in series (mrst1/mrst2,
  mid1/mid2, mim1/mim2; inner nodes xrst, xmid, xmim with {cwire}), sizes kept: the mirror's
  ratio holds as both of its sides are stacks. 63 to 66 devices.
- benches/drivers.sp: ib_sink, two l = 20n nmos_rvt of 2 fins in series (inner node x with
  {cwire}), as the DTC now ends its ib port. 1 to 2 devices an instance.
- circuits/vco.sp: the four footer devices, each a stack: mft 24 to 37 fins (the stack's gm at
  the lock point's gate voltage is about 0.7 times a single fin's, and the gain rests on it),
  mfo 40 to 56 fins (its current at vgs = vdd, 0.69 to 0.73 times), mfm 16 and mfd 1 fin kept
  (both sides of the mirror are stacks, so it copies the same current a fin). 60 to 64 devices.
  A first cut with mft at 33 fins (its current matched, not its gm) held the range but lost gain
  at the lock point: 2.005 to 1.869 GHz/V at tt, 1.75 to 1.638 at ss_hot and 1.87 to 1.574 at
  ff_cold (vco bench), where the loop's bandwidth floor is thin (signoff/pending wire2_resize).
- The ring inverters, the latch and the band capacitors of the VCO were not converted; see below.

## The VCO's ring, latch and band as stacks

A study of the range's two ends (benches/vco.py's own deck and frequency measurement, band 0 at
vctrl 0.50 V at ss_hot, the highest frequency, and band 15 at 0.25 V at ff_cold, the lowest;
schematic; one band a run, not the whole bench; kept out of the project):

| variant | ss_hot band 0 at 0.50 V | ff_cold band 15 at 0.25 V |
|---|---|---|
| as committed before this change (all single l = 40n) | 4.746 GHz | 2.818 GHz |
| A: ring, latch and footers as stacks of the same fins, band at l = 20n with twice the fins | 2.068 GHz | 1.590 GHz |
| C: A with ring 90, latch 45, footers 34 / 22 / 1 / 56 fins, band unit halved (l = 20n nfin = 72 .. 576) | 3.800 GHz | not run |
| E: ring and latch single l = 20n devices (not stacks), footers stacks, band as A | 3.439 GHz | not run |
| F: footers as stacks, mft 33 and mfo 56 fins; ring, latch, band single l = 40n | 4.713 GHz | 2.781 GHz |
| G (committed): F with mft 37 fins | 4.772 GHz | 2.787 GHz |

Band 11 at ff_cold (the lock band there), frequency at vctrl 0.38 / 0.42 / 0.46 V: before 3.581 /
3.658 / 3.719 GHz (1.93 and 1.53 GHz/V between the levels), F 3.524 / 3.596 / 3.652 (1.80 and
1.40), G 3.552 / 3.630 / 3.691 GHz (1.95 and 1.53).

The range rows ask for f_max >= 4.0 GHz and f_min <= 3.0 GHz at every corner. A halves the top:
a stacked device carries 0.69 to 0.78 times the current and has up to twice the gate
capacitance, and the band's off capacitance doubles. Both ends of the range fall, and their
ratio too: 2.068 / 1.590 = 1.30, under the 4.0 / 3.0 = 1.33 that the rows need before any margin.
Resizing cannot recover it: the range comes mostly from the band (at tt the band-0 to band-15
ratio at one vctrl is about 2.3, vctrl adds about 1.14), whose reach is bounded by its capacitors'
on-to-off ratio, about 3.5 for the single l = 40n device and 2.3 for two 20 nm gates (section
5d: 79.1 / 22.6 against 103.0 / 45.1 aF at tt); a larger band share raises the ratio towards that
bound but lowers every frequency in proportion (C: more ring and footer fins for the drive, half
the band for the top, 3.80 GHz, still under 4.0 with the bottom not yet looked at). E keeps the
band at l = 20n and the ring at the drawn length (giving up the longer gate's flicker): 3.44 GHz.
What the range needs of a design on drawn devices is a band with a larger on-to-off ratio (a
switched capacitor rather than a MOS capacitor, for example) or a different ring; neither was
tried here. The ring, the latch and the band keep their single l = 40n devices and their sizes
rest on the extrapolated device (signoff/pending, l40_vco_stack).

## Bench figures before and after (schematic)

`signoff sim signoff/rudi.toml BENCH --corner C` from the work tree, one bench at a time (the vco
bench under `taskset -c 0-2`, at most three ngspice runs); CPU is the signoff process tree's user
time (/usr/bin/time), and for dtc also the bench's own ngspice_cpu_s. "Before" is the circuit
with single l = 40n devices (commit f5645df), "after" this one.

VCO bench (footers as stacks, mft 37 fins):

| corner | f_min (GHz) | f_max (GHz) | least overlap | lock band, vctrl | gain at lock (GHz/V) | VCO power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt before | 2.3692 | 6.2754 | 36.92 % | 7, 0.3533 V | 2.0052 | 0.7512 | 420.1 |
| tt after | 2.3673 | 6.2763 | 37.67 % | 7, 0.3491 V | 2.0872 | 0.7509 | 374.3 |
| ss_hot before (circuit header) | 1.88 | 4.73 | 32.1 % | 3, 0.380 V | 1.75 | 0.50 | not run |
| ss_hot after | 1.8893 | 4.7665 | 33.36 % | 3, 0.3602 V | 1.8613 | 0.5003 | 329.7 |
| ff_cold before (circuit header) | 2.82 | 8.16 | 27.2 % | 11, 0.382 V | 1.87 | 1.19 | not run |
| ff_cold after | 2.7866 | 8.0737 | 29.79 % | 11, 0.398 V | 1.8359 | 1.1856 | 399.7 |

The range rows hold with margin at every corner: f_min <= 3.0 GHz (ff_cold 2.787, 7.1 % under;
6.1 % before) and f_max >= 4.0 GHz (ss_hot 4.767, 19 % over). The first cut (mft 33 fins, the
current matched) gave 2.3617 / 1.8834 / 2.7814 GHz f_min, 6.1949 / 4.7064 / 7.9681 f_max, 32.22 /
27.67 / 23.39 % overlap and 1.8693 / 1.638 / 1.5741 GHz/V at lock (431.6 / 373.0 / 451.1 CPU-s).
A run with mft 41 fins at ff_cold: 2.7918 / 8.1746 GHz, 34.88 %, 2.0663 GHz/V at lock.

The loop's bandwidth floor, an estimate with the model's rows (model/rows.py loop_rows) on the
committed model/params/ff_cold.json with only its tuning curves replaced by the vco bench's
ff_cold curves (no model bench run): 2.177 MHz with the single footers' curves (as committed),
2.072 MHz with these (2.088 with mft 41 fins), at a band's top (vctrl 0.50 V, where the stacked
tuning footer gives less gain: band 10 at ff_cold 1.29 against 1.36 GHz/V from 0.45 to 0.50 V);
the phase margin 57.4 to 56.2 degrees. The limit is 2 MHz: the margin falls from 8.9 to 3.6 %.

DTC bench (mrst, mid, mim as stacks; ib_sink a stack):

| corner | full scale (ps) | INL (ps) | DNL (LSB, 4 GHz) | code-0 delay (ps) | ngspice CPU (s) | Newton iterations |
|---|---|---|---|---|---|---|
| tt before | 543.53 | 0.345 | 0.060 | 345.73 | 876.7 | 7.712e5 |
| tt after | 547.30 | 0.214 | 0.076 | 346.41 | 859.9 | 7.716e5 |
| ff_cold before | 408.69 | 0.304 | 0.159 | 272.44 | 781.9 | 7.682e5 |
| ff_cold after | 411.19 | 0.236 | 0.157 | 272.59 | 878.7 | 7.686e5 |
| ss_hot before (circuit header) | 644.3 | 0.68 | 0.04 | 395.9 | not run | not run |
| ss_hot after | 662.02 | 0.642 | 0.037 | 402.81 | 882.3 | 7.771e5 |

Full scale >= 360 ps and INL <= 1.2 ps hold (ff_cold 411.2 ps, 14 % over). The ramp current
falls by 0.7 % (tt), 0.6 % (ff_cold) and 2.7 % (ss_hot) against the single devices' (full scale
up as much), as the stacked mirror's output and its diode sit at different drain voltages; the
model's trim rows (gain error at ss_hot is thin, signoff/pending wire2_resize) were not rerun. The Newton
iterations are the same within 0.06 %; the CPU moves with the machine's load (the same deck
varied by up to 16 % between runs on this machine), so the device count is the better guide.

Device counts: the VCO 60 to 64 transistors, the DTC 63 to 66, ib_sink 1 to 2. The vco bench's
deck 136 to 140 devices (+2.9 %), the dtc bench's 97 to 102 (+5.2 %: the DTC and its two
ib_sink loads), the loop's macro deck +7 (the VCO and the DTC; about +1.5 %), the phases bench's
+6 (the VCO and two ib_sink loads), the model bench's VCO and DTC decks +4 and +5. Cost goes with
devices x points x iterations: about +3 % on the vco bench, +5 % on the dtc bench and on the
model bench's DTC codes, +1.5 % on the loop (estimates from the counts, not measured there).

Phase noise, an estimate from simulated sensitivities and device noise: a study run of
benches/noise_vco.py's vco_noise (not the model bench) at tt's lock point, schematic:
s_phi_white 1.093e3 and 1.072e3 rad^2 Hz, s_phi_flicker 2.207e9 and 1.162e9 rad^2 Hz^2 (of it the
bias cell's part through mfm 1.749e9 and 8.25e8), -87.83 and -89.52 dBc/Hz at 1 MHz from 3.596
GHz (single footers, band 7 at 0.3533 V; stacked footers, band 7 at 0.3491 V). The stacked
footers take less gm a fin, so the bias noise they copy falls; mfo's own flicker 3.11e8 against
2.02e8 (its two devices). It also ran noise_vco's stack handling on the real netlist: each
footer stack's two devices come out as two classes between vsn and vss.

Not run: the model, loop, phases, power, blocks and noise benches with these circuits (the
model's jitter and the DTC's edge noise are of the circuits before), and the benches before the
change at ss_hot (vco and dtc) and ff_cold (vco): the circuit headers' figures stand in.
