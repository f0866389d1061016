# qbpf: the Q-enhanced LC bandpass core

The core is a differential LC tank whose loss a cross-coupled NMOS pair cancels in part. Two tank
spirals run from VDD to OUTP and OUTN, and a bank of cap_cmim capacitors between the outputs tunes
the centre. The pair's tail current comes from a 4-bit DAC over three units that are always on,
so the tail code sets how much of the tank's loss is cancelled, and with it the bandwidth. An NMOS input pair drives the tank, and a
prescaler on OUTP divides the tank's oscillation by two while the calibration runs, and a copy
of its input stage loads OUTN alike. A PTAT reference biases the current sources, and a fixed rppd
across the tank sets part of its loss. Every element is a kit device (sg13_lv_nmos, sg13_lv_pmos,
npn13G2, cap_cmim, rppd) or the tank spiral's model, and the schematics are rendered from
templates by `dowlq size qbpf --f0 2.4G --bw 100M`.

| port | direction | function |
| --- | --- | --- |
| VDD, VSS | supply | 1.2 V at tt, 1.08 V at slow_hot, 1.32 V at fast_cold |
| INP, INN | in | differential input, common mode `cgbias.vcm` of cells/qbpf.json |
| OUTP, OUTN | out | the tank, 50 fF on each in the benches |
| CAP3..CAP0 | in | cap code, high switches a pair of the bank on |
| TAIL3..TAIL0 | in | tail code of the DAC |
| CAL_EN | in | high: the input pair's gates held at VBIN and the prescaler powered |
| DIV | out | the tank's frequency divided by two while CAL_EN is high, low otherwise |

| cell | contents |
| --- | --- |
| capbank | a fixed MIM on each side, four binary-weighted pairs of MIM, NMOS switch and MIM, rppd holding each switch node at VSS |
| ccpair | the cross-coupled pair, 0.13 um |
| taildac | NMOS units in binary-weighted bits with series switches, and three units through a switch held on, under one cascode |
| cgbias | the PTAT reference (one npn13G2 against eight over an rppd) with start-up, the DAC's unit, the cascode's bias VCAS, and VBIN |
| gmstage | the input pair, 0.25 um, its tail, a series PMOS from each input to its gate with an always-off copy from the other input, and the transmission gates that hold its gates at VBIN while CAL_EN is high |
| presc | an AC-coupled self-biased limiter, an AC-coupled self-biased gain stage, a squaring inverter skewed so that CLK rests near VSS, one TSPC divide-by-2 whose output stage CAL_EN enables, and an output inverter |
| prescload | the prescaler's limiter, gain stage and squaring inverter alone, on OUTN |
| qbpf | the core, with the fixed rppd loss from OUTP to OUTN |

## How the core is sized

The tank's capacitance a side follows from the spiral's L and f0. The bank's fixed and unit
capacitors are set so that code 0 reaches 2.5 GHz with the MIM 10% high (cap_wcs) and code 15
reaches 2.3 GHz with it 10% low (cap_bcs), with 2% of margin at each end. A switch that is off
leaves its MIM in series with the switch node's junction, so each code adds less than its MIM.
The pair's admittance comes from an ac of its own cell at each corner, its drains on chokes to VDD
and its tail on a current source, so its source sits where the pair puts it. The tables' cgg, cgd
and a junction a finger came out a quarter over that ac's capacitance, because ng fingers share
their diffusions. The prescaler's load on each side is read from data/presc_load.txt.

The calibration backs off BACKOFF = 5 codes from the lowest code that oscillates, so the calibrated
bandwidth is about five codes' worth of bandwidth, less where the threshold falls within its code.
With 4 codes the 30 mismatch samples at tt spread over a code's step around 3.5 steps, a sigma of
14% of the mean (95.9 MHz, 13.6 MHz), so the bandwidth's mean - 3 sigma was 54.5 MHz and the gain's
8.51 dB, under their rows (`signoff run signoff/qbpf.toml` on the schematic, 2026-12-26, at commit
5a09db9). Five codes of a smaller unit spread less in proportion. The sizing searches the pair's
width, the fixed loss and the DAC's unit. For each plan it works out, at each corner, the threshold
code, the calibrated code, and the bands of bandwidth and gain over a threshold anywhere within its
code. It keeps the plan whose bands lie inside the bandwidth and gain rows with the widest margin
and contain `--bw` at every corner. A plan must leave the pair at least two units after backoff,
keep the lowest threshold code at least half a code over BACKOFF (under it step 3 fails), keep the
slow corner's threshold + MARGIN at least three codes under 15, and keep the pair no deeper than
gm/ID 16 at tt's threshold. Code n draws n + 3 units: at slow_hot a detection window finds the
threshold over the small-signal one (14 against 13.33 codes, make tuning on the cells of 67cb45f)
and mismatch spreads it over more than two codes (12.1 to 14.4 at cap 8 over 30 samples), so without
the base 3 of 30 samples there had no oscillation by code 15 and failed (make slow-hot-mismatch on
the cells of cd95cb6). The input pair's gm is sized by the half circuit, Vod/Vid = gm R_L (design
review, DR2), and its tail is a number of the DAC's units.

Three things shaped this design, each found on the benches:

- A beta multiplier of NMOS in weak inversion over rppd gave 36.1, 34.0 and 35.8 uA at tt,
  slow_hot and fast_cold (an op of the cell alone, 2026-12-26), not a PTAT current. The rppd's
  corner (286 Ohm/sq at slow_hot, 234 at fast_cold) undoes the rise of its voltage with
  temperature. One npn13G2 against eight gives UT ln 8 across the rppd, and 52.9, 61.8 and 67.6
  uA at fast_cold, tt and slow_hot (cells/qbpf.json). The first version rang at every corner in a
  transient of the cell alone, and a 1.4 pF MIM on the loop's high node settled it.
- Even with the PTAT unit, a pair that leaves two units after backoff at fast_cold has a unit too
  small for slow_hot, whose loss is 1.4 times larger. The fixed loss across the tank raises every
  threshold, the fast corner's most, so one unit serves all three.
- A pair deep in weak inversion (400 um a side, gm/ID 26 at tt's threshold) gave nearly equal
  steps (35, 32 and 39 MHz at tt, slow_hot and fast_cold, make tuning, 2026-12-26), but its
  oscillation two codes over threshold reached only 66 mV differential at slow_hot, which the
  prescaler there does not divide. The calibration at slow_hot then found the threshold three
  codes high and ended at 9.6 MHz and 71 mV of quiet (signoff sim of the filter, 2026-12-26). A
  pair of 40 um (gm/ID about 15) oscillated at 126 mV a code over threshold in the same kicked
  transient at slow_hot and divided, and the sizing now keeps 45 um.

## Results

<!-- core section: generated by python -m dowlq.qbpf.section (make qbpf-doc) -->
Sizing: `dowlq size qbpf --f0 2.4G --bw 100M` (cells/qbpf.json). Bench: `python -m dowlq.qbpf.tuning`, run of 2026-12-27, 5.0 minutes on 3 jobs.

### The sizing

| block | figure | value | equation |
| --- | --- | --- | --- |
| tank | L | 2.312 nH | models/spiral.lib, L1 |
| tank | c_total | 1902 fF | 1/((2 pi f0)^2 L), a side |
| tank | c_spiral | 153.6 fF | Cs + Cox of models/spiral.lib at the output |
| capbank | c_fixed_side | 391.1 fF | c_spiral + c_load + the prescaler's (tt, data/presc_load.txt) + the pair's, from an ac of the cell at tt + the input pair's cgd and junction, gm/ID tables at tt |
| capbank | c_fix | 929.2 fF | (1/((2 pi f_high)^2 L) - c_fixed_side - 15 c_off(1.1))/1.1, a side |
| capbank | c_unit | 68.8 fF | ((1/((2 pi f_low)^2 L) - c_fixed_side)/0.9 - c_fix)/15 |
| capbank | c_off | 17.67 fF | a unit side off: its MIM in series with the switch node's junction, w_switch_unit x JUNCTION |
| capbank | w_switch_unit | 23.78 um | 1/(gds/W ron_unit), VGS at the supply, VDS 0.1 V, slow_hot |
| capbank | step_top | 41.39 MHz | f(C0) - f(C0 + c_unit - c_off), code 0 to 1 at typ, the largest step |
| ccpair | w | 45 um | of PAIR_WIDTHS, the plan with the widest margin |
| ccpair | l | 0.13 um | the kit's least length |
| ccpair | gm_id_tt | 14.61 /V | at tt's detected threshold, tables; at most 16 |
| taildac | i_unit | 60 uA | of UNIT_RANGE, the plan with the widest margin, at tt |
| taildac | w_unit | 10.95 um | i_unit / (ID/W at gm/ID 10, L 1 um, tt), the reference's own unit |
| taildac | w_cascode | 108 um | (15 + TAIL_BASE) i_unit / CASCODE_DENSITY, L 0.13 um |
| taildac | base_units | 3  | units always on under the four bits |
| cgbias | hbt_ratio | 8  | npn13G2 in parallel against one |
| cgbias | r_l | 3.45 um | UT ln(HBT_RATIO)/i_unit / 260 Ohm/sq x r_w, tt |
| cgbias | vcm | 0.8232 V | VGS of the input pair at tt + HEADROOM: the inputs' common mode |
| load | g | 1.4 mS | of LOADS, a side at res_typ: the plan with the widest margin |
| load | r | 1.429 kOhm | 2/g, rppd from OUTP to OUTN |
| gmstage | gm | 4.757 mS | 10^(gain/20) / R_L, R_L = (f0/bw)/(2 pi f0 c_total): half circuit, Vod/Vid = gm R_L |
| gmstage | r_loaded | 836.8 Ohm | (f0/bw)/(2 pi f0 c_total), a side |
| gmstage | w | 27.34 um | gm/GM_ID_INPUT / (ID/W at gm/ID 10, L 0.25 um, tt) |
| gmstage | l | 0.25 um | L_INPUT |
| gmstage | tail_units | 16  | round(2 gm/GM_ID_INPUT / i_unit), DAC units |

Each corner at code 8, as the sizing predicts it. The bands take the threshold anywhere within its code:

| corner | open bandwidth | unit | threshold code | calibrated code | bandwidth there | bandwidth band | gain band | one code's step |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 323.0 MHz | 61.8 uA | 7.19 | 3 | 96.8 MHz | 91.9 to 118.1 MHz | 10.35 to 12.53 dB | 25.2 MHz |
| slow_hot | 346.0 MHz | 67.6 uA | 9.05 | 5 | 83.5 MHz | 82.4 to 105.4 MHz | 9.99 to 12.13 dB | 22.3 MHz |
| fast_cold | 306.2 MHz | 52.9 uA | 5.97 | 1 | 128.7 MHz | 100.4 to 129.7 MHz | 10.65 to 12.88 dB | 29.3 MHz |

### On the schematic, at fixed codes

![tuning curves](datasheet-qbpf.png)

| corner | fmin | fmax | largest step | threshold: sizing, bandwidth to zero, transients | pair units after backoff | calibrated code | bandwidth | sizing's bandwidth there | one code's step | gain | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.1643 GHz | 2.6853 GHz | 47.5 MHz | 7.19, 7.16, 8 | 6 | 3 | 99.5 MHz | 96.8 MHz | 25.0 MHz | 11.43 dB | 2.123 mA |
| slow_hot | 2.0775 GHz | 2.6003 GHz | 47.5 MHz | 9.05, 10.29, 11 | 9 | 6 | 88.0 MHz | 83.5 MHz | 21.1 MHz | 11.02 dB | 2.066 mA |
| fast_cold | 2.2611 GHz | 2.7757 GHz | 47.0 MHz | 5.97, 5.10, 6 | 4 | 1 | 112.3 MHz | 128.7 MHz | 29.4 MHz | 11.68 dB | 2.373 mA |

### The calibration transient's cost

CAL_EN high, cap 8, at the tail that step 2 counts at (the transient threshold, 9 at least, + MARGIN), 1 us of simulated time at a 14 ps maximum step, 69 PSP instances:

| corner | tail | CPU s per simulated us | peak memory | points | tank frequency | 2 x DIV | small-signal peak | offset | peak at the calibrated tail | pull | amplitude |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 11 | 167 | 248 MiB | 71448 | 2.3538 GHz | 2.3539 GHz | 2.3515 GHz | +2.3 MHz | 2.3612 GHz | -7.4 MHz | 221 mV |
| slow_hot | 13 | 151 | 248 MiB | 71448 | 2.2627 GHz | 2.2627 GHz | 2.2636 GHz | -0.9 MHz | 2.2724 GHz | -9.7 MHz | 183 mV |
| fast_cold | 11 | 169 | 248 MiB | 71448 | 2.4498 GHz | 2.4498 GHz | 2.4461 GHz | +3.7 MHz | 2.4572 GHz | -7.4 MHz | 258 mV |
<!-- end of the core section -->

## Power-up

The PTAT reference starts by itself from a supply with no initial condition. While the loop is off
NB sits near 0 V, so XMSN leaves SU high and XMSK pulls PG down until the loop conducts, and once
NB is up XMSN takes SU low. A calibration may start 1 us after VDD reaches its final value.

`make startup` (`data/startup.txt`, 2026-12-27) raises VDD from 0 V with no initial condition, by a
1 ns step and by a 100 us ramp, at the three corners and five crossings. It takes NB as settled once
it stays within 2% of a start that is kicked by pulling 100 uA from PG for 20 ns.

| condition | process, temperature, VDD | NB | settled after the step |
| --- | --- | --- | --- |
| tt | tt, 27 C, 1.2 V | 0.4142 V | 0.120 us |
| slow_hot | ss, 85 C, 1.08 V | 0.4594 V | 0.196 us |
| fast_cold | ff, -40 C, 1.32 V | 0.3721 V | 0.064 us |
| tt_cold | tt, -40 C, 1.2 V | 0.4086 V | 0.084 us |
| slow_cold | ss, -40 C, 1.08 V | 0.4484 V | 0.118 us |
| slow_cold_high | ss, -40 C, 1.32 V | 0.4458 V | 0.086 us |
| fast_cold_low | ff, -40 C, 1.08 V | 0.3749 V | 0.091 us |
| fast_hot_low | ff, 85 C, 1.08 V | 0.3925 V | 0.150 us |

During the 100 us ramp NB is settled before VDD reaches its value at every condition. The whole
core, with VDD stepped up from 0 V and its calibration started 1 us later (`benches/startup.sp`),
ends at the same codes as the same calibration from an operating point, without fail, at tt (cap 7,
tail 3), slow_hot (5, 5), fast_cold (10, 1) and tt at -40 C (7, 3), those of the sign-off at the
three corners (the record of the cells of 71b98ed, 14.4 minutes on 4 jobs). Its NB settles 0.07 to
0.18 us after the step.

## Calibrated, on the schematic

`benches/filter.sp` calibrates the core to 2.4 GHz through the state machine's d_cosim build
(doc/calibration.md), holds the codes found and measures every row with CAL_EN low. The codes hold
for the temperature and supply at which the calibration ran; after either changes, the filter is
calibrated again. Gain is Vout/Vs: the differential output against the differential EMF of the two
sources behind their 50 Ohm. Against the differential voltage at INP and INN it reads 0.55 dB higher
(tt, cap 7, tail 6 on the cells of 67cb45f, before the DAC's base: 12.08 against 11.53 dB at the
peak, a hand run of the filter deck's ac part, 2026-12-27). The tank starts from noise at its
thermal level, two seeded Gaussians held for 1 ns on a 2.4 GHz carrier (the deck says why). The
count target is 239: 2.4 GHz with tt's pull added, the oscillation that the state machine counts
(cap 8, at the tail that step 2 counts at, CAL_EN high) 7.35 MHz under the small-signal peak at the
calibrated tail, where the filter then operates (9.66 and 7.45 MHz under it at slow_hot and
fast_cold, make tuning on the cells of 71b98ed, 2026-12-27, the table above). Step 2 counts at the
threshold that step 1 finds + MARGIN; step 1 takes tail 8 as quiet, so at tt and fast_cold, whose
thresholds at cap 8 lie at 8 and 6, it counts at tail 11. The pull takes in the trapezoidal rule's
7.9 MHz at the 14 ps step (Cost, below). A second reading of it is the filter bench's own: its
oscillation in the start-up window at cap 8 against its ac peak at cap 8 and the calibrated tail
gives -5.6 MHz at tt (2.3544 against 2.3600 GHz, the sign-off run below). The target was 240 until
commit af9a300, from the oscillation against the peak at threshold + MARGIN (-0.68 MHz), which left
the centre 3.9, 21.1 and 27.9 MHz over 2.4 GHz. Until the core has a layout these figures are the
schematic's, and every row stays open in `signoff/pending`. The figures below are from `signoff run
signoff/qbpf.toml` at commit 71b98ed, 2026-12-27 (8 jobs beside a 7-job bench, 59 minutes), whose
cells and RTL are the committed ones. The last column is slow_hot at 67cb45f, the core before the
DAC's base. With the base, slow_hot and fast_cold end one unit of tail current lower than they did
there (8 and 4 units against 9 and 5; tt 6 in both), so their bandwidth is wider and their gain
lower; the base also widened the DAC's cascode and narrowed the slice that sets VCAS, and which of
these moved step 3's decision by a unit was not isolated.

| row | limit | tt | slow_hot | fast_cold | slow_hot at 67cb45f |
| --- | --- | --- | --- | --- | --- |
| calibrated cap, tail | | 7, 3 | 5, 5 | 10, 1 | 5, 9 |
| tail current, units | | 6 | 8 | 4 | 9 |
| tuning_low (fmin) | at most 2.3 GHz | 2.1632 | 2.0767 | 2.2597 | 2.0755 |
| tuning_high (fmax) | at least 2.5 GHz | 2.6838 | 2.5993 | 2.7736 | 2.5975 |
| tuning_step | at most 50 MHz | 47.43 | 47.52 | 46.89 | 47.45 |
| centre (f0) | 2.365 to 2.435 GHz | 2.4044 | 2.3872 | 2.3952 | 2.3857 |
| bandwidth | 60 to 160 MHz | 97.1 | 94.4 | 115.0 | 70.8 |
| gain | 9 to 15 dB | 11.57 | 10.81 | 10.71 | 13.30 |
| supply | at most 5 mA | 2.123 | 2.066 | 2.373 | 2.128 |
| quiet | at most 1 mV | 0.214 | 0.226 | 0.206 | 0.253 |
| noise figure (stretch) | at most 15 dB | 11.92 | 13.06 | 10.90 | 13.14 |
| IIP3 (stretch) | at least -15 dBm | -12.32 | -11.40 | -12.36 | -14.10 |
| codes moved by a -20 dBm tone (caltone) | 0 | 0 | 0 | 0 | 1 (tail 9, then 8), missed |

Over 30 mismatch samples at tt, each calibrating its own sample:

| figure | mean | sigma | least | greatest | row |
| --- | --- | --- | --- | --- | --- |
| bandwidth | 101.2 MHz | 9.6 MHz | 82.6 MHz | 118.4 MHz | mean - 3 sigma 72.4 MHz, mean + 3 sigma 130.1 MHz, met |
| gain | 11.27 dB | 0.65 dB | 10.06 dB | 12.70 dB | mean - 3 sigma 9.31 dB, mean + 3 sigma 13.22 dB, met |
| quiet | 0.253 mV | 0.054 mV | 0.172 mV | 0.387 mV | every sample met |
| f0 | 2.4047 GHz | 0.5 MHz | 2.4036 GHz | 2.4055 GHz | |

Every sample calibrated without fail, all to cap 7: 18 to tail 3, eight to tail 2 and four to tail
4. The gain's mean - 3 sigma is 0.31 dB over the row's floor, less than one tail code's gain of
about 1 dB. Most of the spread is the backoff's step: a sample's tail sits BACKOFF codes under the
lowest code that oscillates, so its distance from its own threshold varies by up to one code, about
1.7 dB of gain at tt, and which code a sample near its threshold ends at moves with the tank noise
that its windows see. Sign-off's draw of 30 samples read 8.91 dB at d257dbd, 9.35 dB at 9ace5b8,
whose input gates had no copies, and 9.08 dB at 67cb45f (`signoff run signoff/qbpf.toml`,
2026-12-27); a change of the netlist may change which devices a sample's draws fall on, so these are
draws of the same seeds, not the same chips. A core sized for 13 dB at 95 MHz (`dowlq size qbpf --f0
2.4G --bw 95M --gain 13`) gave 9.69 dB over sign-off's draw, with gain 12.10 +- 0.80 dB and
bandwidth 97.9 +- 10.8 MHz, but IIP3 at slow_hot fell to -15.43 dBm, under the stretch row, and the
tank at slow_hot oscillated at 61 mV a side at threshold + MARGIN, under the 63.4 mV from which the
prescaler's worst sample divides; so the core keeps the 12 dB sizing (`signoff sim signoff/qbpf.toml
filter caltone --schematic`, and with `--corner tt --samples 30`, on branch i35-gain95, 2026-12-27).
At af9a300, before the gain stage, sign-off's draw split 20, six and four, with bandwidth 98.8 +-
8.6 MHz and gain 11.33 +- 0.66 dB (mean - 3 sigma 9.35 dB). Between af9a300 and 4866eee the
prescaler changed and one bit of the bank moved by 0.01 um, nothing else. A draw of 30 samples with
a seed that sign-off does not use (`signoff sim signoff/qbpf.toml filter --schematic --corner tt
--samples 30 --seed 7`, 2026-12-26) calibrated every sample at each commit it was run on:

| commit | tail 5, 6, 7 before the DAC's base (all at cap 7) | bandwidth | gain |
| --- | --- | --- | --- |
| aa2939f | 6, 20, 4 | 98.3 +- 9.8 MHz, mean - 3 sigma 68.8 MHz | 11.53 +- 0.73 dB, mean - 3 sigma 9.33 dB |
| 347ec96 | 5, 22, 3 | 98.1 +- 8.8 MHz, mean - 3 sigma 71.8 MHz | 11.53 +- 0.69 dB, mean - 3 sigma 9.45 dB |
| 4866eee | 8, 18, 4 | 101.6 +- 10.5 MHz, mean - 3 sigma 70.3 MHz | 11.25 +- 0.73 dB, mean - 3 sigma 9.05 dB |

The same draw on the core of commit a4a9b18 had left two samples with a failed calibration. With
the gain stage both draws lose about 0.3 dB of the gain's mean - 3 sigma, and more samples end at
tail 5 (8 of the seed-7 draw against 5), as slow_hot ends at tail 8 where it ended at 9. A
prescaler that divides from less lets a detection window see a code nearer the threshold, which
would read the threshold lower; that was not isolated in a run of its own. A draw is a score, not a gate. The noise
figure is the input-referred noise at f0 against both 50 Ohm sources at the circuit's own
temperature, not at 290 K. IIP3 comes from two tones at 2.395 and 2.405 GHz at the calibrated
codes, each 10 mV differential at the sources (-30 dBm referred to 50 Ohm), with the inputs at
their common mode and the tank noise off, fitted at the tones and both third-order products from
30 to 150 ns, the worse side taken. At tt the tones come out 11.0 dB over the sources against
11.4 dB in the ac, and the third-order products 35 dB under the tones, where frequencies that are
no product fit 58 dB or more under them; with the tank noise on, IIP3 reads -12.4 against -12.3
dBm, and at tail 0 +4.0 dBm (hand runs of the filter deck's tone part, cap 7 and tail 6,
2026-12-27, on the cells of 67cb45f).

While CAL_EN is high each input reaches its gate only through an off series PMOS, and an always-off
copy of that PMOS from the other input cancels what it passes. In the schematic the cancellation is
exact: in an ac of the core of 67cb45f at slow_hot, cap 5 and tail 12, just under the threshold, a
differential tone at the inputs reaches the tank 428 dB under its EMF, against 39.4 dB over it at
the same codes in operation. On silicon the copies' mismatch sets it. In hand ac runs with 50 um
switches and copies 10% off, the isolation was 44 dB better than with the switch alone (-79.6 dB),
and 18 dB better with the kit's RF model card on the switches, under which the off devices pass far
more (-21.5 dB at the tank for the switch alone). An off series NMOS passed about 23 dB more than
the PMOS and is left out. With the DAC's base the -20 dBm tone moves no code at any corner (the
table above). On the core of 67cb45f it moved slow_hot's tail from 9 to 8, and a -90 dBm tone did
not (single calibrations of that sign-off's slow_hot deck, hand runs, 2026-12-27): the tone reached
that corner's step-3 trial at tail 13, which sat at a window's edge, by some path that the ac does
not show. That path was not found, so a decision at a window's edge may move with the tone again
after a small change of the core. Sign-off's decks use the standard card.

A single npn13G2 of eight emitters in place of the PTAT core's eight devices (commit ba36e87) saved
3% of the tuning bench's transient (make tuning, 2026-12-26), but the kit draws each HBT's area with
a 10% sigma whatever its emitters, and the 30 samples spread over tail codes 4 to 9 with the
gain's mean - 3 sigma at 8.54 dB (signoff run at 87c7fa8). The core is back to eight devices (CR12).

### Over mismatch at slow_hot

Sign-off draws mismatch at tt alone. `make slow-hot-mismatch` (`data/mismatch_slow_hot.txt`,
2026-12-27, 32.6 minutes on 7 jobs beside a sign-off) calibrates the core at slow_hot without
mismatch and over 30 samples of the kit's mismatch libraries for MOS, resistors, capacitors and
HBTs (seeds 36001 to 36030), with the sign-off's target, tank noise and load, then reads the
response at the codes found and, with CAL_EN low, at cap 8 over the sixteen tail codes. Every
sample calibrated, all to cap 5: four to tail 4, seven to tail 5, 18 to tail 6 and one to tail 7.
Their bandwidth spans 68.6 to 104.4 MHz (83.3 +- 9.6 MHz) and their gain 10.34 to 13.28 dB (11.90 +-
0.89 dB), inside both rows. The threshold at cap 8, where the ac bandwidth over the tail codes
extrapolates to zero, spans 8.52 to 11.80 codes over the samples (10.51 +- 0.84) and is 10.39
without mismatch.

### The calibration and the simulator

The calibrated codes at the slow and fast corners hang on decisions at a window's edge. At
fast_cold, cap 9, tail 9 gave exactly the 16 DIV edges that count as oscillating in one run and tail
10 grew to only 11 mV in another, so the tail ended at 4 or 6 (115 or 58 MHz). At slow_hot, tail 12
at cap 3 grew to 86 mV without a DIV edge, since the prescaler of that run, before the gain stage,
divided from 80 to 100 mV there (hand runs that wrote the waveforms, 2026-12-26). Which way such a
decision falls depends on the run's exact numbers, and ngspice 45 did not give the same numbers for
the same circuit: the fast_cold deck of the sign-off (commit ca873f3, noise of a 100 ps hold)
calibrated to tail 4 as written and to tail 6 with the lines after its calibration transient removed
(hand runs of the deck, 2026-12-26). A deck with the tone-comb noise of commit ba36e87 did the same,
and moved as well when only the path of its d_cosim library changed length. The same deck run twice
gave the same codes. valgrind (memcheck) finds reads of uninitialised heap memory in the code model
library digital.cm, which holds d_cosim, from the first steps of a 90-cycle d_cosim run of the
calibration vectors alone, so we take that to be where the runs part, without having followed it
further. Sign-off's figures are those of its own decks; the closer a corner sits to a decision, the
less a single run says.

### Cost

The sign-off runs the filter bench 33 times (three corners and 30 samples at tt) and caltone three
times, each on one thread; a caltone run calibrates twice. A filter run is a calibration transient
of 2.04 us at a 14 ps maximum step, at least 145,715 points, then the op, the ac sweeps, the noise
and the two tones. Measured on 2 cores (`taskset -c 0,1`, `.ci/run` on clean clones with an empty
HOME, each with the machine's other cores busy with other runs). Both ended at the sign-off's FAIL
of a fault that a later commit mended, after every run of the spec check:

| run | tank noise | a filter run | a caltone run | qbpf's spec check | all of CI |
| --- | --- | --- | --- | --- | --- |
| commit 2b01398 (8 cores, 139 CPU minutes in all) | 100 ps hold | | | 22.3 min on 8 cores | at least 70 min on 2 cores |
| commit ba36e87, 2026-12-26 | comb of tones | 162 to 195 s | 310 to 354 s | 57.8 min | 62.1 min, ended by the sign-off's FAIL (CR10) |
| commit 87c7fa8, 2026-12-26 | 1 ns hold | 152 to 199 s | 307 to 324 s | 57.5 min | 62.5 min, ended by the sign-off's FAIL (CR12) |
| commit 347ec96, 2026-12-26, the other six cores running a sign-off, a margin sweep and the tuning bench | 1 ns hold | | | 56.9 min | 62.8 min, over the limit, so CI failed; make test 4.4 min |

Every hold of the tank noise is a breakpoint, after which ngspice takes a step of a tenth of the
last. The sign-off's tt deck at ca873f3 took 214,704 points in its calibration transient, 42% over
the maximum step's, and 193 of its 208 CPU seconds in the two transients (`rusage`, a hand run,
2026-12-26). The 1 ns hold adds 4% (156,890 points over 2.12 us, the source alone into a
capacitor). A comb of fixed tones adds none but costs about 24 ns of load a source and an
iteration (an ngspice run of sine sources alone), and it is not noise near a threshold (the deck
says why).

Tried as well, in 0.5 us hand runs of the tt calibration at a 14 ps maximum step, with no noise
source and runs side by side (2026-12-26):

| change | CPU time | Newton iterations |
| --- | --- | --- |
| the deck as it was | 34.1 s | 88,648 |
| KLU (`.option klu`) | 105.2 s | 283,995 |
| reltol 2e-3 | 32.2 s | 87,450 |
| no prescaler or prescload, DIV from a behavioural source (a measurement only) | 21.1 s | 80,510 |

KLU took three times as many iterations, and a looser reltol loosens every figure, so neither was
kept. The prescaler and its load are 38% of the transient. One npn13G2 of eight emitters in place of
eight devices saved 3 to 4% on the tuning bench's cost deck (84, 73 and 83 s per us against 86 to
88, 76 to 80 and 86 to 87 at tt, slow_hot and fast_cold, make tuning, 2026-12-26) and was reverted
(CR12).

The calibration's schedule was the next lever. Step 1's search now leaves out tail 8, which is quiet
at cap 8 at every corner (doc/calibration.md), and the start is taken at the first REF edge, 12.5 ns
into the run, not at 62.5 ns. At commit 256ec84 the calibration took 67 REF cycles. The tt deck of
the sign-off took 180.2 CPU seconds against 202.8 for the deck before (its transient 167.5 against
190.0 s, 143,987 against 158,885 points, 445,511 against 480,602 Newton iterations), the two decks
side by side on one core each with other runs on the machine (2026-12-26), so 11% less. The codes at
the three corners did not move, and the 30 samples all calibrated (the sign-off's runs of 256ec84,
whose post-processing of 17 samples was rerun by hand after a file under edit broke it). A second
threshold search over three bits around the first would save another six cycles, but a move of more
than three codes between cap codes would then read wrong; it is not built.

The schedule's saving did not show in the 2-core run of `.ci/run` at commit 347ec96, whose other
six cores were busier than in the earlier runs (a sign-off on all six, then a margin sweep and the
tuning bench), so the two runs do not compare well. The run failed on its own limit of 60 minutes.
The prescaler's gain stage (commit 4866eee) then added 11.6% to a filter run: the tt decks of
af9a300 and 4866eee took 186.4 and 208.0 CPU seconds side by side on one core each (the transient
173.3 against 193.0 s, 144,014 against 149,692 points, 445,134 against 483,805 Newton iterations,
2026-12-26). Four more PSP instances make about 5% of it, and the rest is the iterations.

The gated edge count (commit d257dbd, doc/calibration.md) stops each count half a REF cycle before
its read, which adds a cycle to every count window, so the calibration takes 72 REF cycles, done
rises at 1.8125 us, the filter's transient ends at 2.04 us and each of caltone's two at 1.82 us. The
tt decks of 94da625 and d257dbd took 295.7 and 311.3 CPU seconds side by side on one core each, with
a sign-off on the machine (2026-12-27), so 5.3% more, with the same codes (cap 7, tail 6).

The maximum step was measured again on the tt deck over its first 0.8 us, where the start-up window
at cap 8 gives the oscillation's frequency over 80 periods (hand runs side by side, 2026-12-26):

| maximum step | f_osc | transient CPU time | points | Newton iterations |
| --- | --- | --- | --- | --- |
| 10 ps | 2.35583 GHz | 89.1 s | 83,072 | 227,778 |
| 14 ps (the bench) | 2.35179 GHz | 70.6 s | 60,024 | 172,136 |
| 17 ps | 2.34802 GHz | 62.9 s | 50,413 | 147,067 |
| 20 ps | 2.34369 GHz | 55.3 s | 44,641 | 131,177 |

The frequency falls as the square of the step, 0.0405 MHz a ps squared, from 2.3599 GHz at no
step: the trapezoidal rule's phase error, (omega h)^2 / 12 of the frequency, which is 8.4 MHz at
14 ps by hand against 7.9 MHz from the fit. 17 ps would save 11% and move the count 3.8 MHz, over
the plan's 2 MHz, so the bench keeps 14 ps. The count target takes the 14 ps error in with the
pull (below). At 14 ps, reltol 2e-3 saved 2% of the iterations, vntol 1e-5 with abstol 1e-11 4%
with more CPU time, and error control in place of the maximum step (50 ps, trtol 0.3) took 3.5
iterations a point and moved the calibration.

The maximum step was tried on a slower host at commit 7cc78a7 (hand runs of the filter deck at the
three corners, 2026-12-25):

| change | tt | slow_hot | fast_cold |
| --- | --- | --- | --- |
| maximum step 14 ps (the bench) | f_osc 2.36005 GHz, cap 7, tail 4 | 2.2652 GHz, cap 4, tail 7 | 2.46809 GHz, cap 9, tail 2 |
| maximum step 28 ps | 2.3502 GHz, cap 7, tail 4 | 2.2558 GHz, cap 4, tail 7 | 2.46201 GHz, cap 10, tail 2 |
| maximum step 50 ps | 2.35293 GHz, cap 7, tail 4 | 2.25618 GHz, cap 4, tail 8 | 2.4622 GHz, cap 10, tail 2 |

A looser step moves the count's frequency by 5.9 to 9.9 MHz, outside the 2 MHz that the plan allows,
and moves the codes, so the bench keeps 14 ps. The runs at 28 and 50 ps took 187 to 234 CPU seconds
with six runs sharing the machine, so they were not timed alone. The 14 ps row is the sign-off of a
`.ci/run` at 7cc78a7 on that host. With trtol held at 7 for the XSPICE devices (`.option xtrtol=7`,
where ngspice otherwise lowers it to 1) the tt transient ran its first 0.92 us in 112 CPU seconds,
122 a microsecond, against about 125 for the bench as it is (292 CPU seconds for the whole run, and
a tt run on this machine, 2026-12-25, spent 91% of its 131.1 CPU seconds in the transient). That
run was stopped there.

### The prescaler's dead zone

The first closed-loop run, at tt (`signoff sim signoff/qbpf.toml filter --schematic --corner tt
--samples 0`, 2026-12-25), failed its calibration. The prescaler gave DIV edges from the tank's
thermal noise, about 0.2 mV, so every tail code counted as oscillating. A dead zone was added then.
Up to commit 919de80 the squaring inverter provided it: its NMOS was 60% wider than the limiter's
ratio, so it tripped 9.4 mV (slow_hot) to 22.6 mV (fast_cold) below the level at which the limiter's
output rested, and CLK rested at 0.29 to 0.39 V. The replica bias it replaced gave 9.1 to 12.7 mV
(DC runs of both at the three corners, 2026-12-26). The stand-alone test (tests/test_presc.py) holds
DIV still with 5 mV at 2.3 and 2.5 GHz and dividing with 100 mV and 400 mV, at every corner. In a
hand sweep of its bench (2026-12-26) DIV stayed still up to 10 mV at every corner and divided from
30 mV at tt, 15 to 20 mV at fast_cold and 80 to 100 mV at slow_hot, as the old chain did within one
step of the sweep. The oscillation at threshold + MARGIN is 141 to 188 mV differential, the
prescaler's input half of it (make tuning on the cells of 4866eee, 2026-12-26).

#### Margins over mismatch

`make presc-margin` (`python -m dowlq.qbpf.presc margin data/presc_margin.txt`) runs the prescaler
alone with the kit's mismatch libraries, 30 samples a corner (seeds 24001 to 24030) and the nominal
devices. Each run is 40 ns of a 2.4 GHz sine on OUT with CAL_EN high, at the calibration's 14 ps
step. DIV divides when it crosses VDD/2, the state machine's threshold, at f/2 both ways within one
edge over the last 30 ns, and it is still when it swings less than 0.1 V there. Two bisections of
eight geometric steps between 2 and 400 mV find the least amplitude that divides and the largest
that leaves DIV still, each to 2.1%. A corner's worst is the greatest of the first over its samples
and the least of the second.

The tank's amplitude on OUTP is half the oscillation at cap 8 at the tail that step 2 counts at
(the amplitude_mv column of data/tuning.csv, make tuning). The noise is worked out from the filter
bench's source, 4kT/R with R 802 Ohm across the tank, on OUTP with the tank one code's step wide
(25.1, 21.1 and 29.4 MHz on the tuning bench). It grows as 1/sqrt(B) nearer the threshold, and it
is 23 to 28 uV rms with the tank open.

The prescaler of commit 4866eee has a second gain stage, AC-coupled and biased at its own trip
point like the limiter, and a squaring inverter skewed hard enough that CLK rests at 0.07 to
0.21 V over every sample (make presc-margin, run of 2026-12-27 on the cells of 71b98ed, 6.3 minutes
on 8 jobs beside other runs):

| corner | divides from, nominal | worst (seed) | tank on OUTP | margin | still up to, nominal | worst (seed) | noise on OUTP | margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 11.62 mV | 13.99 mV (24016) | 110.3 mV | +17.9 dB | 11.14 mV | 6.24 mV (24003) | 90.8 uV rms | 36.7 dB |
| slow_hot | 49.46 mV | 63.40 mV (24014) | 91.7 mV | +3.2 dB | 43.68 mV | 23.48 mV (24003) | 91.9 uV rms | 48.1 dB |
| fast_cold | 5.75 mV | 6.92 mV (24013) | 128.8 mV | +25.4 dB | 5.51 mV | 3.29 mV (24005) | 90.8 uV rms | 31.2 dB |

Every sample is still on a quiet tank and every slow_hot sample divides 3.2 dB or more under the
tank's amplitude, over the 3 dB aimed at. Step 2 counts at slow_hot at 16 units of tail current,
where on the core before the DAC's base code 15 held it to 15 (70.2 mV on OUTP, 0.9 dB over the same
worst sample, the run of 67cb45f). The chain before it (commit 919de80: the limiter, one squaring
inverter and the divider) had no margin at slow_hot (run of 2026-12-26 on those cells, 5.9 minutes
on 4 cores, with the tanks of that commit):

| corner | divides from, nominal | worst (seed) | tank on OUTP | margin | still up to, nominal | worst (seed) | noise on OUTP | margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 24.98 mV | 28.88 mV (24001) | 89.0 mV | +9.8 dB | 23.48 mV | 12.88 mV (24008) | 91.0 uV rms | 43.0 dB |
| slow_hot | 67.46 mV | 79.61 mV (24012) | 69.4 mV | -1.2 dB | 64.73 mV | none (24008) | 92.1 uV rms | none |
| fast_cold | 14.29 mV | 16.51 mV (24009) | 81.7 mV | +13.9 dB | 13.43 mV | 8.69 mV (24008) | 90.8 uV rms | 39.6 dB |

With that chain 16 of the 30 slow_hot samples needed more than the tank gave, and seed 24008 was
never still: its CLK rested at 0.56 V, half the supply, and the divider ran by itself at about
230 MHz (a hand deck of that sample). This is how samples 70002 and 70024 of the seed-7 draw failed
on the core of a4a9b18. There the old chain's CLK rested at 0.79 V and DIV gave 14 to 17 edges a
REF cycle from a quiet tank, so step 1 found a threshold of 1 and the cap search ran at tail 3,
where the tank did not start (hand reruns of the sign-off's sample decks at a4a9b18, 2026-12-26).
The sign-off draws mismatch at tt alone, so neither shortfall showed in its figures.

The chain was changed after a search in the stand-alone bench (hand runs of `python -m
dowlq.qbpf.presc point` and `margin` on candidates, 2026-12-26). With the old sizes CLK rested at
0.39, 0.34 and 0.29 V at slow_hot, tt and fast_cold, not at a rail, and the dead zone was the
TSPC's, which toggles only on a nearly rail-to-rail CLK because its clocked PMOS must turn off. The
limiter's gain from OUT to lim at 2.4 GHz is about 1.6 at slow_hot, 2.1 at tt and 3.3 at
fast_cold. Over 48 sizings of the coupling cap, the squaring inverter and the TSPC, the amplitude
that divides fell only as CLK's rest moved toward mid-supply, where a sample runs by itself. Of 33
changes of the chain, the gain stage gave the most: the swing at the squaring inverter roughly
doubles at slow_hot, so that inverter can be skewed to rest near VSS, and minimum TSPC widths keep
its CLK pulses wide. A third stage added little at slow_hot (a gain of about 4 from OUT), a
resistor for hysteresis raised the amplitude that divides three to six times, and a DC-coupled
gain stage passed on the limiter's offset (0.85 V at its output with seed 24008). The gain stage
costs four PSP instances, two in presc and two in prescload, which repeats it so that OUTN stays
loaded as OUTP (within 1.5%; a MIM in its place missed by up to 6.8%), and the prescaler's rest
current rises by about half (presc alone 147 to 219 uA at tt).

tests/test_presc.py reruns the tt nominal point in the stand-alone bench, with a 1 ps step and its
own edge count. On the cells of 4866eee (the test's point bench run by hand, 2026-12-26) 12.78 mV,
10% over the least amplitude divided, gave 24 edges in 20 ns and 10.46 mV gave none, and 10.03 mV,
10% under the largest still, left DIV within 1.5 mV while 12.25 mV divided.

### The prescaler's load and cost

Before the gain stage (commit 919de80) the prescaler was a self-biased limiter, one squaring
inverter, a TSPC divide-by-2 and an output inverter, 17 PSP instances against 23 before that; with
the gain stage it is 19, and prescload 6. The squaring inverter is DC-coupled and stays
powered, and CAL_EN acts on the divider alone. While CAL_EN is low an NMOS in series with the
divider's output stage is off and a PMOS holds q high, so DIV stays low even when CLK runs on a
large tank. The second squaring inverter, its replica bias, the enable inverter and the PMOS
header are gone. Because the squaring inverter no longer switches off, the limiter's load, and so
the tank's, moves by less than 2% with CAL_EN (it moved by 41% in G before).

prescload on OUTN repeats the limiter, the gain stage and the squaring inverter with the
prescaler's sizes. The kit's smallest MIM (about 2 fF) stands for the divider's clock gates on the
inverter's output. The input admittance at 2.4 GHz, Y = I/V into each node (`make presc-load`,
data/presc_load.txt, on the cells of 4866eee, 2026-12-26), is:

| corner | OUTP, CAL_EN high | OUTP, CAL_EN low | OUTN | largest difference |
| --- | --- | --- | --- | --- |
| tt | 174.3 uS, 20.51 fF | 174.4 uS, 20.53 fF | 174.0 uS, 20.42 fF | 0.6% |
| slow_hot | 122.5 uS, 16.00 fF | 122.9 uS, 15.98 fF | 121.0 uS, 16.09 fF | 1.5% |
| fast_cold | 208.0 uS, 23.66 fF | 207.9 uS, 23.67 fF | 208.3 uS, 23.65 fF | 0.2% |

Before the gain stage (commit 919de80) it was 158.2 uS and 20.34 fF at tt, 130.3 uS and 17.59 fF
at slow_hot and 215.0 uS and 22.15 fF at fast_cold on OUTP with CAL_EN high, with OUTN within
3.7%. The sizing reads the file, and the new load moved one bit of the bank by 0.01 um.

The same ac on the previous prescaler (cells/presc.spice of d8e9889) gave 233.6 uS and 22.08 fF
at tt with CAL_EN high, and 329.5 uS and 25.09 fF with it low. tests/test_presc.py reruns the ac,
holds the file to it and holds OUTN within 5% of OUTP at every corner.

The cost of the 17-instance cell against the one before it was measured on one thread with a 14 ps
maximum step, in runs one after the other, three of each prescaler alone and two of each cost deck
(2026-12-26):

| run | before | after |
| --- | --- | --- |
| the prescaler alone, 400 ns of a 0.1 V sine at 2.4 GHz, tt (`python -m dowlq.qbpf.presc cost`, before with `--cell` on cells/presc.spice of d8e9889) | 34.4 to 35.1 s per us | 21.0 to 21.7 s per us |
| the tuning bench's cost deck at tt, cap 8, tail 10, CAL_EN high, 400 ns (hand runs of its deck) | 74.5 and 75.8 s per us | 69.8 and 69.9 s per us, prescload included |

The same cost deck with neither cell took 37.3 and 39.7 s per us, so in the core the prescaler and
its load now add about 31 s per us against about 37. Less of the saving reaches the core than the
stand-alone runs show, for two reasons. prescload adds four PSP instances, and the divider's edges
raise the Newton iterations of the whole circuit (110,213 in the 400 ns against 89,317 with
neither cell, 3.9 against 3.1 a point), which is about a third of what the two cells add.
A smaller ng saves nothing, since the kit's model evaluates a device once for all its fingers
(one finger for every device of the old prescaler ran at 31.0 s per us against 29.1 to 30.7).

In the filter bench the change does not show yet. We ran the tt deck that `signoff sim
signoff/qbpf.toml filter --schematic --samples 0` wrote twice by hand, once as written and once
with the old prescaler in its cells and no prescload, two runs side by side (2026-12-26). The whole
run took 203.4 and 190.1 CPU seconds against 202.4 and 180.6, and the calibration transient took
635,397 Newton iterations at 218,090 points against 576,306 at 215,078. The prescaler now takes
less from the tank (158 uS against 234 uS with CAL_EN high, at tt), so the cap search spends more
of its windows with the tank oscillating and the divider running. A further pair of runs that
wrote the waveforms counted about 1,230 rising DIV edges against 880. Both calibrated to cap 7
and tail 4. The sign-off's time on 2 cores was not measured.

### The doubled tail

`tests/faults/tail_doubled.patch` doubles the widths of the DAC's units and of its base, so every
tail code draws twice its current. `tests/test_tail_fault.py` applies it to a copy of the cells and
runs the tuning bench's ac runs at tt: the threshold where the small-signal bandwidth reaches zero
falls to 2.05 codes, under BACKOFF, where step 3 of the state machine fails (the test's run,
2026-12-27). The filter bench itself, run at tt on a copy of commit 71b98ed with the patch applied
(`signoff sim signoff/qbpf.toml filter --schematic --corner tt --samples 0`, 2026-12-27), ends with
fail at cap 7 and tail 0, and every row of the filter bench is left without a value, so sign-off
fails. Before the DAC's base (commit af9a300, 2026-12-26) the same fault calibrated without fail to
tail 1 and missed the bandwidth (225.8 MHz) and gain (4.26 dB) rows, while the quiet row read 0.104
mV, under its 1 mV. The fault has no [[fault]] entry, since signoff would rerun every row of the
filter bench for it, which CI's time doesn't allow yet.

## What stays open

- At the slow and cold crossing (ss, -40 C, 1.08 V) the calibration fails, because the prescaler
  does not divide the tank's oscillation, so step 1 ends quiet at tail 15. make startup's core deck,
  run by hand at that crossing on commit 3290e0b (2026-12-27), ends with fail at cap 8 and tail 0
  at 1.46 us from both starts. From the operating point, step 1 tried tails 12, 14 and 15; the tank
  oscillated at 84, 105 and 115 mV on OUTP (half its swing), and DIV rose twice at tail 14, then
  stayed high. The other crossings are not run.
- The sign-off's cost on 2 cores: all of CI took 62.8 minutes at 347ec96, over the
  specification's 60, and the qbpf stage 56.9 against the plan's 30 (Cost, above). The
  calibration's schedule took 11% off a filter run, the prescaler's gain stage added 11.6% and the
  gated edge count 5.3%. What is left is the count of PSP instances at each point and the 2.0 us
  that the windows and the quiet row's 200 ns set, since the step cannot grow.
- The gain's mean - 3 sigma over the 30 samples at tt is 9.31 dB, 0.31 dB over the row's floor,
  less than one code's gain, and it has read 8.91 to 9.35 dB over small changes of the core before.
  The sizing's detector delay (DETECT) was not measured again with the new prescaler.
- The path by which a -20 dBm tone moved slow_hot's tail on the core of 67cb45f was not found.
- While CAL_EN is high a tone at the input is kept from the tank by the match of the series PMOS
  and its copy, which only the layout will show.
- The gated edge count's reads were run as transistors for eight windows a corner and the longest
  carry once, at slow_hot.
- The calibration at the slow and fast corners sits near decisions at a window's edge, and
  ngspice's d_cosim reads uninitialised memory (above).
- One code's step is 25.1, 21.1 and 29.4 MHz at tt, slow_hot and fast_cold on the tuning bench,
  +17% and -16% round their mean, not the +-10% aimed at: the unit rises 1.29 times from fast_cold
  to slow_hot, and the fixed loss and the rppd's corner leave the rest.
- The largest cap step, 47.5 MHz at slow_hot, leaves 2.5 MHz to the tuning_step row.
- Mismatch at slow_hot is drawn by our own bench over 30 samples, not by sign-off, and at
  fast_cold by neither.
- The doubled tail has no [[fault]] entry; its calibration fails at tt (above).
- The benches' tank noise is 4kT/R with R 802 Ohm, but the sizing's loss at tt gives 494 Ohm
  across the tank (2/(2 pi bw_open c_side)), so its density is 2.1 dB low, and the detection windows
  may read thresholds a little high. It was found by reasoning and not changed, since every
  calibration's decisions would move with it.
