# qbpf: the Q-enhanced LC bandpass core

The core is a differential LC tank whose loss a cross-coupled NMOS pair cancels in part. Two tank
spirals run from VDD to OUTP and OUTN, and a bank of cap_cmim capacitors between the outputs tunes
the centre. The pair's tail current comes from a 4-bit DAC, so the tail code sets how much of the
tank's loss is cancelled, and with it the bandwidth. An NMOS input pair drives the tank, and a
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
| taildac | NMOS units in binary-weighted bits with series switches, under one cascode |
| cgbias | the PTAT reference (one npn13G2 against eight over an rppd) with start-up, the DAC's unit, the cascode's bias VCAS, and VBIN |
| gmstage | the input pair, 0.25 um, its tail, and the transmission gates that move its gates to VBIN while CAL_EN is high |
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

The calibration backs off BACKOFF = 5 codes from the lowest code that oscillates, so the
calibrated bandwidth is about five codes' worth of bandwidth, less where the threshold falls
within its code. With 4 codes the 30 mismatch samples at tt spread over a code's step around
3.5 steps, a sigma of 14% of the mean (95.9 MHz, 13.6 MHz), so the bandwidth's mean - 3 sigma was
54.5 MHz and the gain's 8.51 dB, under their rows (`signoff run signoff/qbpf.toml` on the
schematic, 2026-12-26, at commit 5a09db9). Five codes of a smaller unit spread less in proportion.
The sizing searches the pair's width, the fixed loss and the DAC's unit. For each
plan it works out, at each corner, the threshold code, the calibrated code, and the bands of
bandwidth and gain over a threshold anywhere within its code. It keeps the plan whose bands lie
inside the bandwidth and gain rows with the widest margin and contain `--bw` at every corner. A
plan must leave the pair at least two units after backoff and the slow corner's threshold +
MARGIN within the codes, and keep the pair no deeper than gm/ID 16 at tt's threshold. The input
pair's gm is sized by the half circuit, Vod/Vid = gm R_L (design review, DR2), and its tail is a
number of the DAC's units.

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
Sizing: `dowlq size qbpf --f0 2.4G --bw 100M` (cells/qbpf.json). Bench: `python -m dowlq.qbpf.tuning`, run of 2026-12-27, 3.0 minutes on 5 jobs.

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
| taildac | w_cascode | 90 um | 15 i_unit / CASCODE_DENSITY, L 0.13 um |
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
| tt | 323.0 MHz | 61.8 uA | 10.19 | 6 | 96.8 MHz | 91.9 to 118.1 MHz | 10.35 to 12.53 dB | 25.2 MHz |
| slow_hot | 346.0 MHz | 67.6 uA | 12.05 | 8 | 83.5 MHz | 82.4 to 105.4 MHz | 9.99 to 12.13 dB | 22.3 MHz |
| fast_cold | 306.2 MHz | 52.9 uA | 8.97 | 4 | 128.7 MHz | 100.4 to 129.7 MHz | 10.65 to 12.88 dB | 29.3 MHz |

### On the schematic, at fixed codes

![tuning curves](datasheet-qbpf.png)

| corner | fmin | fmax | largest step | threshold: sizing, bandwidth to zero, transients | pair units after backoff | calibrated code | bandwidth | sizing's bandwidth there | one code's step | gain | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.1643 GHz | 2.6853 GHz | 47.5 MHz | 10.19, 10.18, 11 | 6 | 6 | 99.7 MHz | 96.8 MHz | 25.0 MHz | 11.41 dB | 2.123 mA |
| slow_hot | 2.0775 GHz | 2.6003 GHz | 47.5 MHz | 12.05, 13.33, 14 | 9 | 9 | 88.4 MHz | 83.5 MHz | 21.1 MHz | 10.98 dB | 2.064 mA |
| fast_cold | 2.2611 GHz | 2.7757 GHz | 47.0 MHz | 8.97, 8.11, 9 | 4 | 4 | 112.5 MHz | 128.7 MHz | 29.3 MHz | 11.67 dB | 2.373 mA |

### The calibration transient's cost

CAL_EN high, cap 8, tail at the transient threshold + MARGIN, 1 us of simulated time at a 14 ps maximum step, 67 PSP instances:

| corner | tail | CPU s per simulated us | peak memory | points | tank frequency | 2 x DIV | small-signal peak | offset | peak at the calibrated tail | pull | amplitude |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 13 | 126 | 243 MiB | 71448 | 2.3524 GHz | 2.3524 GHz | 2.3526 GHz | -0.2 MHz | 2.3612 GHz | -8.8 MHz | 188 mV |
| slow_hot | 15 | 116 | 244 MiB | 71448 | 2.2615 GHz | 2.2615 GHz | 2.2648 GHz | -3.3 MHz | 2.2724 GHz | -10.9 MHz | 140 mV |
| fast_cold | 11 | 133 | 244 MiB | 71448 | 2.4463 GHz | 2.4463 GHz | 2.4487 GHz | -2.4 MHz | 2.4572 GHz | -10.9 MHz | 172 mV |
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
tail 6), slow_hot (5, 8), fast_cold (10, 4) and tt at -40 C (7, 6). Its NB settles 0.07 to 0.18 us
after the step. At fast_cold the tail differs from the sign-off's 5, since a calibration that starts
1 us later sees other tank noise at its decisions.

## Calibrated, on the schematic

`benches/filter.sp` calibrates the core to 2.4 GHz through the state machine's d_cosim build
(doc/calibration.md), holds the codes found and measures every row with CAL_EN low. The codes
hold for the temperature and supply at which the calibration ran; after either changes, the filter
is calibrated again. Gain is Vout/Vs: the differential output against the differential EMF of the
two sources behind their 50 Ohm. Against the differential voltage at INP and INN it reads 0.55 dB
higher (tt, cap 7, tail 6: 12.08 against 11.53 dB at the peak, a hand run of the filter deck's ac
part, 2026-12-27). The tank
starts from noise at its thermal level, two seeded Gaussians held for 1 ns on a 2.4 GHz carrier
(the deck says why). The count target is 239: 2.4 GHz with tt's pull added, the oscillation that
the state machine counts (cap 8, threshold + MARGIN, CAL_EN high) 8.5 MHz under the small-signal
peak at the calibrated tail, where the filter then operates (10.6 and 10.8 MHz under it at
slow_hot and fast_cold, make tuning on the cells of 4866eee, 2026-12-26, the table above). The pull
takes in the trapezoidal rule's 7.9 MHz at the 14 ps step (Cost, below). A second reading of it is
the filter bench's own: its oscillation in the start-up window at cap 8 against its ac peak at cap
8 and the calibrated tail gives -5.5 MHz at tt (2.3541 against 2.3596 GHz, the sign-off run
below). The target was 240 until commit af9a300, from the oscillation against the peak at
threshold + MARGIN (-0.68 MHz), which left the centre 3.9, 21.1 and 27.9 MHz over 2.4 GHz. At
fast_cold the count then put code 9 nearer the target than code 10, whose centre lies 3.9 MHz
under 2.4 GHz. Until the core has a layout these figures are the schematic's, and every row stays
open in `signoff/pending`. The figures below are from `signoff run signoff/qbpf.toml` at commit
67cb45f, 2026-12-27 (8 cores beside other runs, 41.1 minutes), whose cells and RTL are the committed ones; the run at
af9a300, before the prescaler's gain stage (The prescaler's dead zone, below), is in the last column
for slow_hot. Before 94da625 the inputs sat at 0 V in every transient after the calibration, so
that column gives no quiet or IIP3.

| row | limit | tt | slow_hot | fast_cold | slow_hot at af9a300 |
| --- | --- | --- | --- | --- | --- |
| calibrated cap, tail | | 7, 6 | 5, 9 | 10, 5 | 5, 9 |
| tuning_low (fmin) | at most 2.3 GHz | 2.1633 | 2.0755 | 2.2585 | 2.0744 |
| tuning_high (fmax) | at least 2.5 GHz | 2.6838 | 2.5975 | 2.7715 | 2.5957 |
| tuning_step | at most 50 MHz | 47.43 | 47.45 | 46.81 | 47.17 |
| centre (f0) | 2.365 to 2.435 GHz | 2.4044 | 2.3857 | 2.3938 | 2.3843 |
| bandwidth | 60 to 160 MHz | 97.4 | 70.8 | 87.3 | 72.1 |
| gain | 9 to 15 dB | 11.55 | 13.30 | 13.10 | 13.15 |
| supply | at most 5 mA | 2.123 | 2.128 | 2.425 | 2.078 |
| quiet | at most 1 mV | 0.214 | 0.253 | 0.227 | |
| noise figure (stretch) | at most 15 dB | 11.92 | 13.14 | 11.01 | 13.26 |
| IIP3 (stretch) | at least -15 dBm | -12.33 | -14.10 | -15.14, missed | |
| codes moved by a -20 dBm tone (caltone) | 0 | 0 | 1 (tail 9, then 8), missed | 0 | 0 |

Over 30 mismatch samples at tt, each calibrating its own sample:

| figure | mean | sigma | least | greatest | row |
| --- | --- | --- | --- | --- | --- |
| bandwidth | 97.7 MHz | 10.5 MHz | 70.8 MHz | 117.4 MHz | mean - 3 sigma 66.1 MHz, mean + 3 sigma 129.3 MHz, met |
| gain | 11.44 dB | 0.79 dB | 10.15 dB | 13.64 dB | mean - 3 sigma 9.08 dB, mean + 3 sigma 13.80 dB, met |
| quiet | 0.241 mV | 0.042 mV | 0.155 mV | 0.348 mV | every sample met |
| f0 | 2.4047 GHz | 0.6 MHz | 2.4035 GHz | 2.4057 GHz | |

Every sample calibrated without fail, all to cap 7: 18 to tail 6, seven to tail 7, four to tail 5
and one to tail 8. The gain's mean - 3 sigma is 0.08 dB over the row's floor, less than one tail
code's gain of about 1 dB. Most of the spread is the backoff's step: a sample's tail sits BACKOFF
codes under the lowest code that oscillates, so its distance from its own threshold varies by up to
one code, about 1.7 dB of gain at tt, and which code a sample near its threshold ends at moves with
the tank noise that its windows see. Over the same samples the row read 8.91 dB at d257dbd and 9.35
dB at 9ace5b8, whose input gates had no copies (`signoff run signoff/qbpf.toml`, 2026-12-27). A core
sized for 13 dB at 95 MHz (`dowlq size qbpf --f0 2.4G --bw 95M --gain 13`) gave 9.69 dB over the
same samples, with gain 12.10 +- 0.80 dB and bandwidth 97.9 +- 10.8 MHz, but IIP3 at slow_hot fell
to -15.43 dBm, under the stretch row, and the tank at slow_hot oscillated at 61 mV a side at
threshold + MARGIN, under the 63.4 mV from which the prescaler's worst sample divides; so the core
keeps the 12 dB sizing (`signoff sim signoff/qbpf.toml filter caltone --schematic`, and with
`--corner tt --samples 30`, on branch i35-gain95, 2026-12-27). At af9a300, before the gain stage,
the same 30 samples split 20, six and four, with bandwidth 98.8 +- 8.6 MHz and gain 11.33 +- 0.66 dB
(mean - 3 sigma 9.35 dB). Between af9a300 and 4866eee the prescaler changed and one bit of the bank
moved by 0.01 um, nothing else. A draw of 30 samples with a seed that sign-off does not use
(`signoff sim signoff/qbpf.toml filter --schematic --corner tt --samples 30 --seed 7`, 2026-12-26)
calibrated every sample at each commit it was run on:

| commit | tail 5, 6, 7 (all at cap 7) | bandwidth | gain |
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
2026-12-27).

While CAL_EN is high each input reaches its gate only through an off series PMOS, and an always-off
copy of that PMOS from the other input cancels what it passes. In the schematic the cancellation is
exact: in an ac of the core at slow_hot, cap 5 and tail 12, just under the threshold, a differential
tone at the inputs reaches the tank 428 dB under its EMF, against 39.4 dB over it at the same codes
in operation. On silicon the copies' mismatch sets it. In hand ac runs with 50 um switches and
copies 10% off, the isolation was 44 dB better than with the switch alone (-79.6 dB), and 18 dB
better with the kit's RF model card on the switches, under which the off devices pass far more
(-21.5 dB at the tank for the switch alone). An off series NMOS passed about 23 dB more than the
PMOS and is left out. Even so, the -20 dBm tone moves slow_hot's tail from 9 to 8, and a -90 dBm
tone does not (single calibrations of the sign-off's slow_hot deck at commit 67cb45f, hand runs,
2026-12-27). So the tone reaches that corner's step-3 trial at tail 13, which sits at a window's
edge, by some path that the ac does not show, and that path is not found yet. Sign-off's decks use
the standard card.

A single npn13G2 of eight emitters in place of the PTAT core's eight devices (commit ba36e87) saved
3% of the tuning bench's transient (make tuning, 2026-12-26), but the kit draws each HBT's area with
a 10% sigma whatever its emitters, and the 30 samples spread over tail codes 4 to 9 with the
gain's mean - 3 sigma at 8.54 dB (signoff run at 87c7fa8). The core is back to eight devices (CR12).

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

The tank's amplitude on OUTP is half the oscillation at threshold + MARGIN at cap 8 (the
amplitude_mv column of data/tuning.csv, make tuning). The noise is worked out from the filter
bench's source, 4kT/R with R 802 Ohm across the tank, on OUTP with the tank one code's step wide
(25.0, 21.1 and 29.3 MHz on the tuning bench). It grows as 1/sqrt(B) nearer the threshold, and it
is 23 to 28 uV rms with the tank open.

The prescaler of commit 4866eee has a second gain stage, AC-coupled and biased at its own trip
point like the limiter, and a squaring inverter skewed hard enough that CLK rests at 0.07 to
0.21 V over every sample (make presc-margin, run of 2026-12-27, 3.6 minutes on 8 jobs):

| corner | divides from, nominal | worst (seed) | tank on OUTP | margin | still up to, nominal | worst (seed) | noise on OUTP | margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 11.62 mV | 13.99 mV (24016) | 93.8 mV | +16.5 dB | 11.14 mV | 6.24 mV (24003) | 90.9 uV rms | 36.7 dB |
| slow_hot | 49.46 mV | 63.40 mV (24014) | 70.2 mV | +0.9 dB | 43.68 mV | 23.48 mV (24003) | 92.1 uV rms | 48.1 dB |
| fast_cold | 5.75 mV | 6.92 mV (24013) | 86.3 mV | +21.9 dB | 5.51 mV | 3.29 mV (24005) | 90.8 uV rms | 31.2 dB |

Every sample is still on a quiet tank and every slow_hot sample divides under the tank's amplitude,
but slow_hot's worst is 0.9 dB under it, not the 3 dB aimed at. The chain before it (commit
919de80: the limiter, one squaring inverter and the divider) had no margin at slow_hot (run of
2026-12-26 on those cells, 5.9 minutes on 4 cores, with the tanks of that commit):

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

`tests/faults/tail_doubled.patch` doubles the widths of the DAC's units, so every tail code draws
twice its current. `tests/test_tail_fault.py` applies it to a copy of the cells and runs the tuning
bench at tt: the threshold where the small-signal bandwidth reaches zero falls to half, the
calibration's rule (that threshold less BACKOFF) leaves tail 0, and the bandwidth there is 329.2
MHz, over the 160 MHz of the bandwidth row (the test's run, 2026-12-26). The filter bench itself,
run at tt on a copy of commit af9a300 with the patch applied (`signoff sim signoff/qbpf.toml filter
--schematic --corner tt --samples 0`, 2026-12-26), calibrates to cap 7 and tail 1 without fail and
misses two rows: bandwidth 225.8 MHz (at most 160) and gain 4.26 dB (at least 9). The quiet row
can't catch it: the tail ends BACKOFF doubled codes under the threshold, and the tank read 0.104 mV
in that run, under the row's 1 mV. The fault has no [[fault]] entry, since signoff would rerun every
row of the filter bench for it, which CI's time doesn't allow yet.

## What stays open

- At the slow and cold crossing (ss, -40 C, 1.08 V) the calibration fails: the prescaler does not
  divide the tank's oscillation, so step 1 ends quiet at tail 15. The other crossings are not run.
- The sign-off's cost on 2 cores: all of CI took 62.8 minutes at 347ec96, over the
  specification's 60, and the qbpf stage 56.9 against the plan's 30 (Cost, above). The
  calibration's schedule took 11% off a filter run, the prescaler's gain stage added 11.6% and the
  gated edge count 5.3%. What is left is the count of PSP instances at each point and the 2.0 us
  that the windows and the quiet row's 200 ns set, since the step cannot grow.
- The gain's mean - 3 sigma over the 30 samples is 9.08 dB, 0.08 dB over the row's floor, less
  than one code's gain, and it has read 8.91 to 9.35 dB over small changes of the core. The
  sizing's detector delay (DETECT) was not measured again with the new prescaler.
- At slow_hot the -20 dBm tone moves the tail from 9 to 8, so the caltone row is missed there,
  though the tone reaches the pair's gates only through the copies' mismatch.
- IIP3 at fast_cold is under the stretch row's -15 dBm.
- While CAL_EN is high a tone at the input is kept from the tank by the match of the series PMOS
  and its copy, which only the layout will show.
- The gated edge count's reads were run as transistors for eight windows a corner and the longest
  carry once, at slow_hot.
- The calibration at the slow and fast corners sits near decisions at a window's edge, and
  ngspice's d_cosim reads uninitialised memory (above).
- One code's step is 25.0, 21.1 and 29.3 MHz at tt, slow_hot and fast_cold on the tuning bench,
  +-16% round their mean, not the +-10% aimed at: the unit rises 1.29 times from fast_cold to
  slow_hot, and the fixed loss and the rppd's corner leave the rest.
- The largest cap step, 47.4 MHz at slow_hot, leaves 2.6 MHz to the tuning_step row.
- The doubled tail has no [[fault]] entry, and the quiet row can't catch it (0.104 mV at tt with the
  fault, against 1 mV).
- The prescaler at slow_hot divides from 63.4 mV at worst over 30 mismatch samples, 0.9 dB under
  the tank's 70.2 mV at threshold + MARGIN, not the 3 dB aimed at (the prescaler's margins
  above).
