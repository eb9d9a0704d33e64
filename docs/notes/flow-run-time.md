# Flow: run time of the logic's bench (the stock OpenROAD flow, asap7, 2 cores)

**Seen.** Bench flow (benches/flow.py) took 23.9 CPU-minutes and 16.5 minutes of wall time in the
CI run of f90302c, 17.9 CPU-minutes of them in detailed routing, which met 1 070 violations after
its first pass (CORE_UTILIZATION 45, the platform's PLACE_DENSITY 0.60). The aim: at most 10
minutes of wall time on 2 cores, the same checks (routed with no violation; setup and hold at the
platform's slow and fast corners with the 5 % derate, on the routed and extracted design; hold
repaired with its 20 ps margin).

**What was run.** Each study run is the whole bench (python3 benches/flow.py, its own
SIGNOFF_DIR a temporary folder) on a copy of flow/, rtl/ and benches/ with one configuration, under
GNU time (`time -v`) and `taskset -c <2 cores>`, with the flow's NUM_CORES 2. Up to four such runs went
at once on separate core pairs while the other benches of the project ran on the machine (load
average 13 to 15 on its 8 cores throughout): CPU seconds were dearer than in an idle machine and
the router's two threads got about 1.1 to 1.4 cores. Compare the figures within this study, not
with the CI run. Runs stopped before their end are marked; some were stopped to free cores.

| run | configuration (beyond the committed one of f90302c) | figures |
|---|---|---|
| A | none (45 %, 0.60) | pin access in the global routing step 3:06 CPU (4:44 wall); stopped in the router's pin access |
| B | 35 %, 0.45 | pin access 2:56 CPU in global routing and 2:56 again in detailed routing; stopped |
| C | 30 %, 0.35 | pin access 2:30 and 2:32 CPU; stopped in the router's first pass |
| D | C, no routability-driven placement | pin access 3:38 CPU; stopped |
| E | D, router reuses the stored access points (-no_pin_access) | router's first pass 12:33 CPU (10:05 wall), 995 violations; stopped in pass 2 |
| F | D, one site of padding each side of every cell | pin access 0:48 CPU in each step; first pass 12:33 CPU, 934 violations; stopped |
| G | F, -no_pin_access, no timing-driven placement, ABC area script | whole run: flow 30.8 min wall, 32.4 CPU-min; router 25.1 CPU-min (passes 11:53 CPU / 893 violations, 10:34 / 64, 2:04 / 37, 0:30 / 0); setup +30.6 ps (slow), hold +19.9 ps (fast); core 2 159 um2, cells 742 um2 |
| I | 40 %, 0.50, padding, -no_pin_access, no routability-driven placement, global routing capacity adjustment 0.5 | first pass 9:22 CPU (8:37 wall), 942 violations; stopped |
| J | 45 %, 0.60 with G's settings (the committed configuration) | whole run: flow 26.8 min wall, 33.3 CPU-min; synthesis to global routing 297 s wall; router 1 617 CPU-s, 1 237 s wall (first pass 9:49 CPU / 1 164 violations, second 11:56 / 112, then short passes to 0); setup +35.0 ps (slow), hold +21.5 ps (fast); core 1 435 um2, cells 732 um2 |
| L | 50 %, 0.70, G's settings | first pass at 90 % after 8:45 wall (J's whole first pass: 7:14), 642 violations at 90 %; stopped |
| M | J with the M1-M2 rail vias 0.54 um apart (V1 shapes 25 000 instead of 238 000) | first pass at 60 % after 4:52 wall (J: 4:18); stopped |
| FG | G's settings with the fault flow_fb_low_ns applied | setup -212.5 ps (slow), -94.2 ps (fast), hold +22.0 ps, no violation, 27.5 min |

**Where the time goes (run J, CPU seconds).** Synthesis 22; floorplan, tapcells, PDN 37;
placement 119 (of which global placement 46); clock trees and their repair 48; global routing 76
(pin access 35); detailed routing 1 617; fill, extraction and final report 76. Every step reads
the ten Liberty files of the two corners again (about 8 CPU-s in each of its 16 OpenROAD steps).

**Findings.**
- Pin access was computed twice, by the global routing step and again by the detailed router,
  about 3 CPU-minutes each with the cells abutting. With one site of padding on each side of
  every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and _DETAIL_PLACEMENT 1) no two cells touch and
  it took 0.6 to 0.8 CPU-minutes; with `-no_pin_access` the router uses the access points that
  the global routing step stored in the design and does not compute them again. The fault's run
  (FG), where the global routing step's repair added one buffer for setup and five for hold and
  the legaliser moved cells after them (1.7 um in all), routed with no
  violation this way too. Together about 5 CPU-minutes a run.
- The router's first two passes each rip up and reroute the whole design, whatever the number
  of violations (run G's second pass took 10:34 CPU for 893 violations, its third 2:04 for 64):
  about 10 to 12 CPU-minutes each here, 80 % of the router's time. A lower density does not cut
  them: at 30 % and 0.35 (runs E, F, G) the first pass took 12 CPU-minutes and 10 to 11 minutes
  of wall time against 9:49 CPU and 7:14 wall at 45 % and 0.60 (J), with 900 to 1 200 violations
  in all; padding, the placer's settings and fewer PDN vias (M) did not change a pass's time
  either. A denser core (L, 50 % and 0.70) was not faster. The utilisation and density therefore
  stay at 45 % and 0.60.
- Global placement without its timing-driven and routability passes, and ABC's area script,
  took about 40 s off the placement and synthesis (G, J against D, E, F); the setup slack on the
  routed design stayed where it was (+30.6 and +35.0 ps against +32 ps in the CI run of f90302c),
  on the same retiming hop in fb's 250 ps low time.

**Result.** The committed configuration is run J's. Measured at commit 0ab56e8 with
`taskset -c 6,7 signoff sim signoff/rudi.toml flow` under GNU time (`time -v`) (the machine loaded as
above): the bench took 24.9 minutes of wall time and 31.3 CPU-minutes (1 815 s user, 63 s
system); the flow's steps 24.0 minutes and 30.4 CPU-minutes, of which synthesis through global
routing 335 s of wall time and the detailed router 16.8 minutes and 22.7 CPU-minutes (passes of
8:34 CPU to 1 164 violations, 9:47 to 112, 3:35 to 46, 0:45 to 0). Figures of the routed and
extracted logic: setup slack +0.035 ns at the slow corner (+0.154 ns at fast), hold slack
+0.0215 ns at the fast corner (+0.052 ns at slow), no routing violation, a core of 1 435 um2 with
732 um2 of cells, 0.53 mW (slow) and 0.84 mW (fast) at OpenSTA's default activity. The fault flow_fb_low_ns
(tests/faults/flow_fb_low_ns.patch applied to a copy of the worktree, the same command on cores
4 and 5 at the same time) still fails flow_setup_slack: setup slack -0.2277 ns at the slow corner
(-0.101 ns at fast), hold +0.0211 ns, no routing violation; 29.1 minutes of wall time for the
bench, 36.1 CPU-minutes for the flow's steps.

So every check is kept and the pin access is saved twice over, but the flow does not come down
to 10 minutes on 2 cores: the two full passes of the detailed router alone take about 18 to 20
CPU-minutes on this machine as loaded, more than the whole budget on two cores.

**Open.** The number of cells the router must connect. In run J's synthesis the logic maps to 5 151
instances (with the tie cells) and 18 603 pins; 656 of them are the register cell with
asynchronous set and reset (DFFASRHQNx1, the only register with an asynchronous input in the
platform's SEQ library), each with a tie cell on its unused input (656 TIEHIx1 instances), and
there are 1 307 inverters (INVx1), 514 of them driven straight by a register's inverted output.
Registers without the asynchronous reset where the logic allows it would remove most of the tie
cells and many of those inverters; that is a change of rtl/, not of the flow's configuration. Two further
settings were run with run J's configuration, for the record: a global routing capacity
adjustment of 0.5 on every layer in place of the platform's 0.25 (first pass 8:14 CPU and 5:24
wall to 997 violations, second 10:40 and 8:08 to 61, the router in all 22:35 CPU and 16:29 wall against 22:43 and 16:49
in the measured run: no gain) and the routing layers
limited to M2-M5 (MAX_ROUTING_LAYER; the router's own -bottom/-top_routing_layer arguments are
refused by this OpenROAD, DRT-0509, so the bench failed in that run as it should). With MAX_ROUTING_LAYER M5 alone the router's first pass took 11:38 CPU and 6:57
wall to 1 178 violations (the measured run: 8:34 and 6:48 to 1 164): no gain; that run was
stopped there.

## 2026-12-20: two threads on an eight-core machine

What was run: the bench with the flow's NUM_CORES capped at 2 (a copy of benches/flow.py with
threads() returning min(cores, 2); not committed), `signoff sim
signoff/rudi.toml flow` under GNU time (`time -v`) on this machine's 8 cores while five ngspice runs of other benches used
five of them (load average 6 to 7). The aim was CPU: the clean-clone CI run of commit d7d1792 took
36.2 CPU-minutes of flow steps on 8 threads (13.3 minutes of wall time), and the fault's flow 44.5.

Result: the same routed design to the digit (setup +0.035 ns slow, +0.1538 ns fast; hold +0.0215
ns fast, +0.0519 slow; no violation; core 1 435 um2, cells 732 um2), 36.83 CPU-minutes of flow
steps (the router 1 732.6 CPU-s over 958.2 s of wall time, 1.8 threads busy), 2 177.96 s user +
96.45 s system for the bench, 24.2 minutes of wall time. Two threads took as much CPU as eight
did in the CI run, and twice its wall time: the thread count is not a CPU lever here, and the
bench keeps the cores it may use (os.sched_getaffinity).
