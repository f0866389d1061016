# The calibration state machine

`rtl/qbpf_cal.v` calibrates the core in four steps, clocked by REF at 40 MHz. It finds the tail
code at which the tank starts to oscillate, tunes the cap code until the oscillation's count in a
window is nearest the target, finds the threshold again at that cap code, and backs the tail off
from it. The count is taken on DIV, the prescaler's output at half the tank's frequency. Two
ripple counters take DIV's rising and falling edges, so their sum counts tank periods. A window's
count is the sum at its end less the sum at its start, and both are read on REF while the
counters stand still (The edge count, below).

| port | direction | width | function |
| --- | --- | --- | --- |
| ref_clk | in | 1 | REF, 40 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | begins a calibration when idle; ignored while one runs |
| div | in | 1 | the prescaler's output |
| target | in | 10 | the count in one count window for the wanted frequency: 240 for 2.4 GHz, 239 in the benches, which add the pull between counting and operation |
| cap | out | 4 | cap code, 8 after reset |
| tail | out | 4 | tail code |
| cal_en | out | 1 | high while the calibration runs |
| done | out | 1 | high from the end of a calibration until the next start or reset |
| fail | out | 1 | high with done when the calibration failed |

| parameter | default | meaning |
| --- | --- | --- |
| WD | 5 | detection window: REF cycles at the trial tail, of which WD - 1 are counted |
| W | 4 | count window: REF cycles of counting |
| BACKOFF | 5 | tail codes below the threshold at the end |
| MARGIN | 2 | tail codes above the threshold during the cap search |
| DETECT | 16 | DIV edges in a detection window that count as oscillating |

## The steps

1. Cap 8 and cal_en high. A successive approximation of the tail over the upper three bits, with
   tail 8 taken as quiet, each trial a quench of one cycle at tail 0 and a detection window. A
   quiet trial raises the result, so the threshold is one above the highest quiet code. Quiet at
   15 fails. A tank that already oscillates at tail 8 reads 9, so the cap search runs further
   above its threshold than MARGIN, never below it.
2. Tail at the threshold + MARGIN, saturated at 15, and one detection window of start-up, which
   must see the tank oscillate or fail. Then a successive approximation of the cap code over four
   bits, one count window each, where a count above the target keeps the bit (the frequency is
   high, so more capacitance). A fifth window counts whichever of the result and its neighbour on
   the far side of the target is not known yet, and the nearer of the two by absolute distance is
   kept, a tie keeping the result. A target beyond code 15's count, or short of code 0's, ends
   there with fail.
3. At the kept cap code, the threshold again, over all four bits.
4. Tail at that threshold less BACKOFF, cal_en low, done high. A threshold below BACKOFF fails.
   Tail 0 is a legal result.

On a fail the outputs are tail 0, the last cap code, cal_en low, done and fail high. A calibration
takes 3 (WD + 1) + WD + 5 (W + 1) + 4 (WD + 1) = 72 REF cycles, 1.8 us.

## The edge count

`rtl/div_count.v` holds the two counters. A gate takes count_en on REF's falling edge, and each
counter's clock passes through a latch that is open only while that clock is idle, as in a clock
gate, so opening or shutting the gate never cuts an edge of DIV short. A window sets count_en on the
REF edge at which its codes change. The count starts half a cycle later, when the tank has had 12.5
ns at the new codes, and stops half a cycle before the edge that reads it, before any code changes.
A count window counts W cycles and is read one cycle later. A detection window holds its trial
tail for WD cycles and counts the WD - 1 between, so no count spans a change of the tail.

`make count-read` synthesizes the counting to the kit's standard cells (benches/count_read) and runs
it as transistors at tt and slow_hot, DIV at 1.203 GHz (data/count_read.txt, 2026-12-27):

| counting | reads | off by 4 or more | off by 16 or more | cap search, 1000 draws: centre outside 2.365 to 2.435 GHz |
| --- | --- | --- | --- | --- |
| free-running, read at random instants, tt | 20,000 | 25.7% | 5.5% | 54.0% |
| free-running, slow_hot | 20,000 | 45.6% | 8.4% | 40.2% |
| gated, read at the REF edge after each window, tt | 8 | none | none | none |
| gated, slow_hot | 8 | none | none | none |

The free-running reads are low, since the upper bits lag the lower ones. The gated outputs settled
0.91 ns (tt) and 2.39 ns (slow_hot) after the gate shut, against the 12.5 ns before the read. The
draws give each window's count the read errors found, on the core's small-signal peaks at tail 6
(tt) and 8 (slow_hot) plus the pull. The gated runs cover eight windows a corner, at about 560 CPU
seconds a window. The longest carry was run on its own at slow_hot: the gate shut 0.2 ns after the
rise that carries the rising counter from 511 to 512, and the sum settled at 1023, the 512 rises and
511 falls counted, 4.0 ns after the gate shut (a hand run of the count-read deck with DIV at 1.2032
GHz, 3155 CPU seconds, 2026-12-27).

Step 1 only sets the tail of the cap search. The thresholds at cap 8 are 11, 14 and 9 at tt,
slow_hot and fast_cold (the tuning bench's transients, make tuning, data/tuning.csv), so trial 8
is quiet at all three, and leaving it out saves six cycles (150 ns) of every calibration.

## The model and the vectors

`dowlq/cal/model.py` runs the same machine cycle by cycle on a tank that oscillates at a cap code
once the tail reaches that code's threshold, after a start-up of ceil(K / (tail - threshold + 1))
cycles, and then gives a fixed number of DIV edges a cycle (66 at code 0 down to 51 at code 15, 2.64
to 2.04 GHz). A glitch can add a number of edges in one chosen cycle, as the tank's noise does in a
real count window. It writes one vector a case into tests/cases/cal: the tank, the target, the
inputs of every cycle and the outputs of every cycle. `tests/qbpf_cal_tb.v` drives the RTL with the
same tank under Icarus and compares every output of every cycle. The test also holds each case's
final codes to a value worked by hand in dowlq/cal/model.py, so that the model and the RTL cannot
agree on a wrong answer. The sizing of the core (dowlq/qbpf/sizing.py) takes BACKOFF and MARGIN from
the model, and the test reads both from the RTL's header and requires them to equal the model's.
Six planted faults (tests/faults/cal_*.patch) must each fail at least one vector. `make cal-check`
prints a line for each vector, with its cycles and final codes when it passes and the number of
cycles that differ when it fails (`FAIL nominal: 40 of 90 cycles differ`), and the text each
[[fault]] entry of signoff/qbpf.toml looks for is the start of such a line.

Most vectors put the target exactly on a code's count. Nine put it between two codes to test the
choice of the nearer code, three targets for each of three pairs: nearer the search's result,
nearer its neighbour, and halfway. The pairs differ in where the two counts come from.

- Between codes 5 and 6, whose windows count 4 x 61 = 244 and 4 x 60 = 240, the search counts 232
  at code 8, 248 at code 4, 240 at code 6 and 244 at code 5. Its last trial is kept, so its result
  is code 5 with the count of that trial, and the fifth window counts code 6.
- Between codes 6 (240) and 7 (236) the search counts 232 at code 8, 248 at code 4, 240 at code 6
  and 236 at code 7. Its result is code 6, and the last trial is not kept, so its 236 is the
  neighbour's count. The fifth window counts code 6 again, but the RTL compares the 240 of code
  6's own trial (count_low).
- Between codes 0 (264) and 1 (260) the search counts 232 at code 8, 248 at code 4, 256 at code 2
  and 260 at code 1, none above the target. Its result is code 0, the last trial gives the
  neighbour's 260, and code 0's 264 comes from the fifth window.

The threshold is 8 at every code, so the tail ends at 8 - 5 = 3 in all nine.

Two more vectors recount the neighbour past the target. A code's count is not the same in every
window, because the tank's noise can add an edge or two. In a filter bench run at slow_hot,
2026-12-26, the search counted code 4 at 240 with target 240 and did not keep it, and its result
was code 3 (246). The fifth window then counted code 4 at 241. The RTL of that run took the
neighbour's distance as the 10-bit difference target - high_now, which wrapped to 1023. It kept
code 3, 6 edges off, instead of code 4, 1 edge off, and the calibrated centre landed at
2.468 GHz, outside the centre row's 2.435 GHz. The RTL now takes each distance as the larger of
count and target less the smaller, which holds on either side of the target. The two vectors
put target 241 between codes 5 (244) and 6 (240) and add a glitch in cycle 45, the first of the
four cycles that the fifth window counts at code 6. A glitch of 2 edges lifts that count to 242,
1 above the target and nearer than code 5, and a glitch of 5 lifts it to 245, 4 above and
farther. The wrapping comparison keeps code 5 in both, and recount_above_nearer is the vector
that catches it.

Two vectors sit on the edge of the backoff. In threshold_below_backoff the threshold is 4, one
under BACKOFF, and the calibration fails at the end of step 4. In threshold_at_backoff it is 5, and
the tail ends at 5 - 5 = 0 without fail.

| vector | target | result (count) | neighbour (count) | neighbour counted in | distance to result | distance to neighbour | cap |
| --- | --- | --- | --- | --- | --- | --- | --- |
| target_nearer_lower | 243 | 5 (244) | 6 (240) | fifth window | 1 | 3 | 5 |
| target_nearer_upper | 241 | 5 (244) | 6 (240) | fifth window | 3 | 1 | 6 |
| target_tie | 242 | 5 (244) | 6 (240) | fifth window | 2 | 2 | 5 |
| between_6_7_nearer_6 | 239 | 6 (240) | 7 (236) | last trial | 1 | 3 | 6 |
| between_6_7_nearer_7 | 237 | 6 (240) | 7 (236) | last trial | 3 | 1 | 7 |
| between_6_7_tie | 238 | 6 (240) | 7 (236) | last trial | 2 | 2 | 6 |
| between_0_1_nearer_0 | 263 | 0 (264) | 1 (260) | last trial | 1 | 3 | 0 |
| between_0_1_nearer_1 | 261 | 0 (264) | 1 (260) | last trial | 3 | 1 | 1 |
| between_0_1_tie | 262 | 0 (264) | 1 (260) | last trial | 2 | 2 | 0 |
| recount_above_nearer | 241 | 5 (244) | 6 (242) | fifth window, glitch of 2 | 3 | 1 | 6 |
| recount_above_farther | 241 | 5 (244) | 6 (245) | fifth window, glitch of 5 | 3 | 4 | 5 |

The RTL takes the neighbour only when its distance is strictly the smaller
(`high_distance < low_distance`), so a tie keeps the search's result, the code whose count is
above the target.

`make cal-doc` writes the list below from an Icarus run of every vector, with Verilator's lint and
the coverage of a Verilator build of the same bench; the list here is from its run of 2026-12-27.
The one line the vectors leave unrun is the `default` arm of the state's case, which no state
reaches. Each planted fault, applied to a copy of the RTL with `make cal-check` run there
(2026-12-27, at the schedule of 72 cycles), failed these vectors:

| planted fault | vectors that fail |
| --- | --- |
| the neighbour check left out | 18 of 30 |
| the backoff from step 1's threshold | 23 of 30: step 1 reads 9 where the threshold is 8, and the three moves_by vectors move it; the seven that pass end in fail or have threshold 15 |
| each count window one REF cycle short | 28 of 30 |
| the neighbour taken only when the target equals its count | 4 of 30, target_nearer_upper, between_6_7_nearer_7, between_0_1_nearer_1 and recount_above_nearer |
| the wrapping 10-bit differences in place of absolute distances | 1 of 30, recount_above_nearer |
| the count's gate always open, the counters free-running | 27 of 30; never_oscillates, quiet_at_step_2 and target_below_code_15 end in the same fail |

<!-- vectors section: generated by python -m dowlq.cal.icarus --doc (make cal-doc) -->
| vector | case | cycles | cap | tail | done | fail | Icarus against the model |
| --- | --- | --- | --- | --- | --- | --- | --- |
| between_0_1_nearer_0 | target 263, between codes 0 and 1, nearer code 0's 264 | 90 | 0 | 3 | 1 | 0 | PASS |
| between_0_1_nearer_1 | target 261, between codes 0 and 1, nearer code 1's 260 | 90 | 1 | 3 | 1 | 0 | PASS |
| between_0_1_tie | target 262, halfway between codes 0 and 1: the result 0 is kept | 90 | 0 | 3 | 1 | 0 | PASS |
| between_6_7_nearer_6 | target 239, between codes 6 and 7, nearer code 6's 240 | 90 | 6 | 3 | 1 | 0 | PASS |
| between_6_7_nearer_7 | target 237, between codes 6 and 7, nearer code 7's 236 | 90 | 7 | 3 | 1 | 0 | PASS |
| between_6_7_tie | target 238, halfway between codes 6 and 7: the result 6 is kept | 90 | 6 | 3 | 1 | 0 | PASS |
| moves_by_1 | threshold 1 code lower at the kept cap code than at cap 8 | 90 | 6 | 4 | 1 | 0 | PASS |
| moves_by_2 | 2 codes lower | 90 | 6 | 3 | 1 | 0 | PASS |
| moves_by_3 | 3 codes lower | 90 | 6 | 2 | 1 | 0 | PASS |
| never_oscillates | never oscillating: quiet at 15 in step 1 | 90 | 8 | 0 | 1 | 1 | PASS |
| nominal | threshold 8 at every cap code, target at cap 6 | 90 | 6 | 3 | 1 | 0 | PASS |
| oscillates_at_tail_0 | oscillation at tail 0: the threshold reads 1, under BACKOFF | 90 | 6 | 0 | 1 | 1 | PASS |
| quiet_at_step_2 | a tank quiet from the start of step 2 | 90 | 8 | 0 | 1 | 1 | PASS |
| recount_above_farther | target 241, code 6 recounted at 245, 4 above and farther than code 5's 244 | 90 | 5 | 3 | 1 | 0 | PASS |
| recount_above_nearer | target 241, code 6 recounted at 242, 1 above and nearer than code 5's 244 | 90 | 6 | 3 | 1 | 0 | PASS |
| reset_in_step_1 | reset in step 1, then a new start | 110 | 6 | 3 | 1 | 0 | PASS |
| reset_in_step_2 | reset in step 2, then a new start | 120 | 6 | 3 | 1 | 0 | PASS |
| reset_in_step_3 | reset in step 3, then a new start | 140 | 6 | 3 | 1 | 0 | PASS |
| reset_in_step_4 | reset in step 4, then a new start | 160 | 6 | 3 | 1 | 0 | PASS |
| start_twice | start while busy, and again after done | 170 | 6 | 3 | 1 | 0 | PASS |
| target_above_code_0 | target over code 0's count | 90 | 0 | 0 | 1 | 1 | PASS |
| target_at_code_0 | target equal to code 0's count | 90 | 0 | 3 | 1 | 0 | PASS |
| target_at_code_15 | target equal to code 15's count | 90 | 15 | 3 | 1 | 0 | PASS |
| target_below_code_15 | target under code 15's count | 90 | 15 | 0 | 1 | 1 | PASS |
| target_nearer_lower | target 243, between codes 5 and 6, nearer code 5's 244 | 90 | 5 | 3 | 1 | 0 | PASS |
| target_nearer_upper | target 241, between codes 5 and 6, nearer code 6's 240 | 90 | 6 | 3 | 1 | 0 | PASS |
| target_tie | target 242, halfway between codes 5 and 6: the result 5 is kept | 90 | 5 | 3 | 1 | 0 | PASS |
| threshold_15 | threshold 15: step 2 at tail 15, saturated | 90 | 6 | 10 | 1 | 0 | PASS |
| threshold_at_backoff | threshold 5, equal to BACKOFF: tail 0 without fail | 90 | 6 | 0 | 1 | 0 | PASS |
| threshold_below_backoff | threshold 4, one under BACKOFF | 90 | 6 | 0 | 1 | 1 | PASS |

Lint (verilator --lint-only -Wall): clean.

Coverage of the RTL over the vectors (a Verilator build of the same bench): branch 46 of 48, expr 50 of 50, line 27 of 28, toggle 481 of 516.
<!-- end of the vectors section -->

## The d_cosim build

The filter benches run the same RTL inside ngspice through the d_cosim code model, with the tank
producing DIV. `make cosim` builds the library with ngspice's vlnggen script, run in build/cosim as
`ngspice -n vlnggen -- --top-module qbpf_cal rtl/qbpf_cal.v rtl/div_count.v rtl/ripple10.v` (the
paths absolute), which verilates the three files and links them with ngspice's shim into
build/cosim/qbpf_cal.so. It is remade only when an RTL file changes. The shim orders the ports as
Verilator's header lists them (ref_clk, rst_n, div, start, target, then cap, tail, cal_en, done,
fail, every bus most significant bit first) and not as the module declares them, so
`dowlq/cal/cosim.py` reads the order from the build's inputs.h and outputs.h.

`tests/test_cosim.py` runs the vectors nominal, moves_by_2, quiet_at_step_2, target_below_code_15,
reset_in_step_3 and recount_above_farther through a deck written by `dowlq/cal/cosim.py`:

- the d_cosim instance between an adc_bridge and a dac_bridge, both switching at 0.6 V
- REF as a 40 MHz pulse, rst_n and start as PWL sources that change at the start of each cycle,
  and target as DC levels
- DIV as a PWL edge train, each cycle's edges placed as `tests/qbpf_cal_tb.v` places them

The bench takes each cycle's DIV edges from the codes it has just read, while the deck takes them
from the vector's codes. The two agree up to the first cycle that differs, and that cycle fails in
both. Every output of every cycle is read 1 ns after REF rises and must equal the vector. The test
also requires a garbled or short vector, a missing or unloadable library, an unread line of
ngspice's output and one altered output of a vector to fail.

With the gated count and the schedule of 72 cycles (commit d257dbd) we built the library and ran
all 30 vectors (`python -m dowlq.cal.cosim --jobs 6`, 2026-12-27). Verilator took the two latches
as they are written, and every vector matched on every cycle with 0.1 to 2.2 s of ngspice each.
The planted faults were not built for d_cosim in that run.

## In the filter benches

`benches/filter.sp` and `benches/caltone.sp` (written by `python -m dowlq.qbpf.benches` from
`benches/qbpf.sp.j2`) close the loop: the library drives the core's code pins on its schematic, and
the prescaler's DIV drives the library. Reset is released at 5 ns and start is high from 6 to 30 ns,
so the first REF edge, at 12.5 ns, takes it and done rises at 1.8125 us. The tank starts from noise
at its thermal level, as silicon does: two seeded Gaussians held for 1 ns (trrandom) on a 2.4 GHz
carrier, in phase and in quadrature, so that a breakpoint falls only every nanosecond. Once the
calibration is done the code pins are moved from the state machine to sources holding the codes
found (alterparam and reset), and the rest of the run measures the core with CAL_EN low. A failed
calibration voids the run, since the quiet window and every later figure are placed from the time at
which done rose without fail.

The first closed-loop run, at tt (`signoff sim signoff/qbpf.toml filter --schematic --corner tt
--samples 0`, 2026-12-25, and a 1.3 us rerun of its deck for the waveforms), failed with cap 0 and
tail 0. With the tank at its thermal level (about
0.2 mV) the prescaler still gave about 50 DIV edges a REF cycle, because its self-biased chain has
enough gain to square the noise. Every tail code then counted as oscillating, the threshold came
out at 1 and the cap search ran to code 0. The prescaler's squaring inverter now trips below the
limiter's rest level (its NMOS wider than the limiter's ratio), so the chain rests with CLK low
below a few mV. The prescaler's
test now requires DIV to stay still with 5 mV at the input and to divide with 100 mV, at every
corner and at 2.3 and 2.5 GHz.

In our runs of 2026-12-25 (`signoff sim signoff/qbpf.toml filter --schematic --samples 0`, and the
same for caltone) the calibration ended without fail at every corner:

| corner | cap | tail | threshold | codes with a -20 dBm tone at 2.4 GHz on the input |
| --- | --- | --- | --- | --- |
| tt | 7 | 4 | 8 | 7, 4 |
| slow_hot | 4 | 7 | 11 | 4, 7 |
| fast_cold | 9 | 2 | 6 | 9, 2 |

These runs were made with BACKOFF 4 and the earlier core. With BACKOFF 5 and the redesigned core
(`signoff run signoff/qbpf.toml --only spec` at commit 2b01398, 2026-12-26), and again with the
nearest-code choice on absolute distances and the 1 ns tank noise (`signoff run
signoff/qbpf.toml` at commit aa2939f, 2026-12-26):

| corner | cap | tail | threshold | codes with a -20 dBm tone at 2.4 GHz on the input |
| --- | --- | --- | --- | --- |
| tt, 2b01398 | 7 | 6 | 11 | 7, 6 |
| slow_hot, 2b01398 | 4 | 9 | 14 | 3, 8 |
| fast_cold, 2b01398 | 9 | 4 | 9 | 9, 4 |
| tt, aa2939f | 7 | 6 | 11 | 7, 6 |
| slow_hot, aa2939f | 4 | 8 | 13 | 4, 8 |
| fast_cold, aa2939f | 9 | 4 | 9 | 9, 4 |
| tt, d257dbd | 7 | 6 | 11 | 7, 6 |
| slow_hot, d257dbd | 5 | 9 | 14 | 5, 8 |
| fast_cold, d257dbd | 10 | 5 | 10 | 10, 5 |

At 2b01398 the tone moved both codes at slow_hot; doc/datasheet-qbpf.md says what changed since.
At d257dbd (`signoff run signoff/qbpf.toml`, 2026-12-27), with the gated edge count, slow_hot's
tail ended at 9 in the quiet calibration and at 8 with the tone, a decision at a window's edge.
