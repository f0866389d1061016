# dowlq: the project's review table

One row for each finding of the design review of the plan, with the test or run that closes it, or
the part of the work that will. "Open" means that the part is not built yet; its rows stay in
`signoff/pending`.

| finding | what it asks | closed by | state |
| --- | --- | --- | --- |
| DR1 `--bw 100M` reads as 0.1 Hz | SI prefixes, case-sensitive, on the command line | `tests/test_units.py`: every number of the plan's section 1 command lines, 100M against 100m and 100meg | numbers closed; the six command lines run word for word only when `deembed`, `gmid` and `size` exist (order of work, steps 3 to 5); `dowlq ind`'s rating line is refused, see note 1 |
| DR2 the first sizing gives 6 dB | half-circuit gain gm_in Q_L w L | an ngspice .ac of the half circuit against the sizing's equations within 2% | open: the filter core (order of work, step 5) |
| DR3 bandwidth, gain, quiet only at tt | each row over corners and over 10 samples | the locked rows of the filter's specification; the filter bench prints every row at every corner | open: the filter's sign-off (steps 7 and 8) |
| DR4 calibration too long for its budget | strides of four codes, 200 ns windows, a lean netlist | the filter bench on the schematic reports seconds per simulated us and wall time | open: steps 5 and 6 |
| DR5 the study's sweep has a negative opening | hold the inner opening; refuse din <= 0 | `tests/test_geometry.py` refuses din < 0 (the study's 150 um, 12 um, 6.5 turns) and din = 0, and `tests/test_cli_ind.py` exits 2 on it | refusal closed; the trend test on the study's spirals is the inductor model's second part (the search and the study's trend) |
| DR6 a fault on a sampled row reruns every sample | faults aim at own commands or unsampled rows | the [[fault]] lists of `signoff/spiral.toml` and `signoff/qbpf.toml` name no sampled row | open: the spiral's faults come with its layout checks; the filter's with its parts |
| DR7 one bench run holds 7 to 12 GB | save only what the measures read | the filter bench's peak memory with /usr/bin/time -v under 2 GiB | open: step 5 |
| DR8 the Q-optimal spiral breaks the area row | `--objective area --qmin 9 --corner slow_hot` | the search's result under both objectives, dout and Q at slow_hot printed | open: the search (step 2); the tank spiral was picked by rating candidates (docs/spiral-choice.md) |
| DR9 backoff from the wrong cap code's threshold | find the threshold again at the kept code | Icarus against the Python model with a cap-dependent loss; filter bandwidth at three corners | open: step 6 |
| DR10 equation (1) overstates the judged Q | search, datasheet and sign-off use -Im(Y11)/Re(Y11) | `tests/test_pimodel.py`: the closed form against ngspice .ac of the written subcircuit within 0.5% at 1, 2.4 and 5 GHz; `benches/lq.sp` measures -Im(Y11)/Re(Y11) | closed form and bench closed. Equation (1) within 2% at f_SR/5 can't hold as the plan words it: with the shield's lossless shunt the two differ by the factor 1 - (f/f_SR)^2, 4% at f_SR/5; `tests/test_pimodel.py` checks that law and the 2% at f_SR/7.5. The plan's wording waits on the model's second part (pending, dowlq:pi-model) |
| DR11 a failed calibration could pass | f0_ghz and cal_fail printed; a centre row; codes 0 and 15 reachable | Icarus vectors at and beyond both ends; a never-oscillating tank | open: step 6 |

Note 1. The plan's rating line `dowlq ind --dout 150u --w 9.5u --s 1.5u --turns 4.5` (the geometry
study's first spiral) has a space of 1.5 um, under the layout rules' TM2.b (2.0 um), and `dowlq ind`
refuses it with exit 2 as the geometry rules ask. The study's process allowed it; this kit does not.

## Cases from a second review of the plan

Four cases found by reading the plan and the specification. The parts that S1 to S3 concern (the
tail DAC, the calibration state machine, the input stage, the filter bench) are not built yet, so
nothing was simulated for them; each held when the plan was read again, and each stands below as
the rule that its part must keep, and as a row of `signoff/pending` until that part is built and
shows it. S4 concerns ngspice itself, and one transistor shows it: it did not hold.

| case | held for the plan because | rule for the part |
| --- | --- | --- |
| S1 no tail-DAC room below the fast threshold for BACKOFF | section 7 puts code 0 at the fast corner's threshold and section 8, step 4 saturates at 0: at fast_cold a backoff of about 10 codes lands on the threshold, bandwidth near 0, with done = 1 and fail = 0; step 3 has no exit when code 0 still oscillates | `taildac` and `qbpf_cal`: code 0 sits about 100 MHz of bandwidth below the fast corner's threshold (about 17 MHz a code over 15 codes); BACKOFF and Wd are worked out again from that; fail = 1 when the threshold is below BACKOFF or code 0 still oscillates |
| S2 an input tone during calibration counts as oscillation | nothing isolates INP/INN while CAL_EN is high; a -20 dBm tone (32 mV peak in 50 Ohm) at a gain of 2 puts about 60 mV on the tank, over the prescaler's threshold of about 50 mV | `gmstage`: while CAL_EN is high the input pair's gates are cut from INP/INN and held at their bias, keeping the tank's loading; the filter bench adds a calibration with an in-band tone applied |
| S3 the centre row measures the calibration oscillation | section 10 takes f0_ghz from the transient with no input, where only the calibration's oscillation (large swing, higher tail, prescaler on) is sustained | `benches/filter.sp`: f0_ghz is the peak of the ac response at the calibrated cap and tail codes with CAL_EN low; the oscillation frequency is printed as a diagnostic only |
| S4 the reset before the ac analyses may draw a new mismatch sample | did not hold: `tests/test_mismatch_reset.py` runs one sg13_lv_nmos of the kit's mismatch corner (seed 7) in ngspice 45 and reads 18.0211 uA before, after reset, and after a transient with a trrandom source followed by alterparam and reset; seed 8 gives 20.5131 uA, so the sample is drawn and then kept (run of 2026-12-25). The sign-off manual states the same for its runs | `benches/filter.sp` may switch the codes with alterparam and reset as the plan says; the test stays, so a newer ngspice that redraws would fail it |
