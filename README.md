# NESTIC

NESTIC is a time-domain pixel channel for a high-dynamic-range image sensor,
on SKY130 at 1.8 V. The photodiode node `pd` is reset towards the supply and
discharges under its photocurrent past two references in turn, 0.6 V and then
0.2 V, through one comparator. The channel counts the 50 MHz clock between the
two trips. The reset level, its kTC noise and the comparator offset appear in
both trip times, so they cancel in the interval, which is
`C_node * 0.4 V / (I_ph + I_dark)`: about 3 us at 10 nA on the node of 74 to
79 fF.

```
  vrow --[row driver buf_2]-- rst --+--> [reset_switch] --+
                                    |                      |
  bench photodiode (30 fF, 100 fA, iph) ------- pd --------+--[pd_cap]
                                    |                      |
                                    |                  inp v
  vref1 0.6 V --+                   |                +---------+    +------------+
                +--[ref_select]-- vsel ------- inn ->| preamp  |--->| gain_stage |--> comp
  vref2 0.2 V --+        ^          |                +---------+    +------------+     |
                         |          |                 ^ vbp  ^ nw       ^ vbp          |
  ibias 1 uA --[bias]----|----------|-----------------+------|----------+              |
         |               |          +--> [well_filter] --nw--+--[well_cap]             |
         +--[hold_bias]--|--- vh ------------^                                         |
                         |                                                             v
                         +-- sel --[buf_1]-- sequencer and 24-bit counter <--[buf_1]---+
                                             (SystemVerilog in d_cosim)     clk, rst through buf_1
```

![A conversion at 10 nA, tt_27c_1v80, on the extracted channel](doc/conversion.png)

The waveform is one conversion at 10 nA at tt_27c_1v80 on the extracted
channel, made by `make plot` (`scripts/plot_conversion.tcl` draws it from that
run's raw file). `comp` falls at the 0.6 V trip, the sequencer raises `sel`
and the comparator moves to 0.2 V, `comp` falls again at the second trip and
`done` holds the count.

![The drawn analog channel](doc/channel_layout.png)

The analog channel is drawn in Magic from the kit's own device generators
(`make layout`, picture by `make layout-png`). It is 63.5 x 56.2 um
(3571 um2). The preamp sits in the middle, with the reset switch and node
capacitor on its left at `inp`, the reference selector below them at `inn`,
the gain stage on its right at `out` and the bias above the gain stage. The
well filter and its hold bias stand in a column right of the gain stage,
under the bias, and the second well capacitor fills the corner under the
selector.

## The input pair's well

Between the two trips the `pd`-side pair device is nearly off, and its gate
sees its own n-well through about 32 fF of the 77 fF node. With that well on
`vdd`, `pd` took 43% of any supply ripple, and 20 mV of ripple at 100 kHz
moved the interval at 10 nA by about 3%. The pair now has a well of its own,
`nw`, held by the well filter:

- While `rst` is high the precharge switch ties `nw` to `vdd`, so every
  conversion starts with the well at the supply.
- Between resets `nw` sits on 1.9 pF of MOS capacitance (the filter's own
  and the second well capacitor) and is held at `vdd` by a stack of two
  0.42/10 pfets. The stack is a copy of the hold bias's diode, which a leg
  of about 4 nA from the bias mirror's input gate sets, so it carries 4 to
  14 pA over the corners. That keeps the well within a few mV of `vdd`
  against the pair's junction leakage (0.33 pA at 70 C) and, with its
  resistance of 1.7 to 7 GOhm, puts the filter's corner near 20 to 100 Hz.
- The pair's gate and junctions couple the well to `pd` and the tail, so
  it follows them down during a conversion and sits 31 to 47 mV below `vdd`
  at the second trip at 10 nA (four corners, extracted channel). The
  headroom benches hold it 50 mV low.

Benches that compute an operating point with `rst` low (noise, supply
coupling and the model's characterisation runs) set gmin to 1e-18, since
ngspice's default of 1e-12 S across each junction would draw more from the
well than its hold supplies. Transient benches start in reset.

The datasheet, with pins, operating conditions, the conversion sequence,
every row at every corner, the main curves and the model, is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

The figures of the channel's configuration come from
`signoff run signoff/nestic.toml` as `.ci/run` ran it on a clean clone of
commit 1f2066e with an empty HOME on 2026-12-21, alone on 8 cores. It
passed the 364 Tcl tests, ended SIGNOFF PASS in all ten drawn-cell
configurations, and SIGNOFF OPEN in `signoff/nestic.toml`: 25 of 27 rows
met, the two missed rows on `signoff/pending`, the lock and 3 of 3 planted
faults, with exit 0. It took 57.5 minutes: the configuration's rows 37
minutes and its planted faults 17, most of it the 1 nA transients and the
model bench, which the capacitor fault runs again at every corner. That is
beyond the specification's aim of 30 minutes on 8 cores, which the earlier
channel met in 21. A `make test` of commit 928c0d3, before the vdd route
to the hold bias moved, gave the same figures to the precision printed
here but one (`kickback_switch` at fs_70c_1v62, 5.61 mV). The commits
after 1f2066e change only documents, comments in two decks, and an unused
variable dropped from the preamp's layout script, whose drawn view is the
same.

Every row of the specification is judged on the extracted channel or on
the model built from it: each bench that instantiates the channel
(conversion, mismatch, reset rejection, kickback, linearity, power, noise,
supply coupling) simulates the channel as Magic extracts it, with the
coupling capacitance of its routes, `preamp_dc`, `startup` and `bias_step`
simulate the drawn leaves' own extractions, and the model bench
characterises the extracted channel at each corner. The kit's buffer cells
at the logic crossings are the kit's SPICE. The run folders' `cells.spice`
name each netlist, and the datasheet's column "From" is read from them.
`signoff` labels every row of this `models` configuration "on the
schematic" all the same, because the buffer cells have no layout; the
label is not an item of the run, so no pending row stands for it. The
noise figures are estimates from `.noise`, since ngspice has no periodic
noise analysis. Figures are worst cases over the corner's runs; a row met
with under 10% to spare is called thin.

| Row | Limit | tt_27c_1v80 | ss_0c_1v62 | ff_70c_1v98 | fs_70c_1v62 | Status |
|---|---|---|---|---|---|---|
| Conversion at typical, count against interval | 1 LSB | 0.791 LSB |  |  |  | met |
| Conversion at every corner | 1 LSB | 0.791 LSB | 0.459 LSB | 0.0503 LSB | 0.0113 LSB | met |
| Spread at 10 nA, sigma over mean, 30 samples | 1.5% | 0.07% | 0.08% | 0.07% | 0.38% | met |
| Spread, stretch goal | 0.5% | 0.07% | 0.08% | 0.07% | 0.38% | met (stretch) |
| Spread of the single-reference interval, for comparison | none | 1.23% | 2.05% | 0.87% | 1.87% | measured |
| Reset rejection, 1 nA and 10 nA | 1 % | 0.049 % | 0.059 % | 0.041 % | 0.04 % | met |
| Kickback at the first trip | 10 mV | 0.071 mV | 0.068 mV | 0.06 mV | 0.068 mV | met |
| Kickback at the reference switch | 10 mV | 4.43 mV | 3.88 mV | 5.25 mV | 5.6 mV | met |
| Linearity, 1 nA to 10 nA | 3 % | 0.107 % | 0.112 % | 0.116 % | 0.108 % | met |
| Comparator noise referred to pd, 10 kHz to 100 MHz, at 0.6 V and 0.2 V | 0.6 mV | 0.471 mV | 0.442 mV | 0.530 mV | 0.574 mV | met, thin (4% to spare) |
| Power, analog supply with the bias current | 10 uW | 9.62 uW |  |  |  | met, thin (4% to spare) |
| Start-up of the preamp tail current | 10 us | 2.87 us | 3.24 us | 2.54 us | 2.87 us | met |
| Model against transistors, interval at 1 nA | 2 % | 0.16 % | 0.16 % | 0.11 % | 0.29 % | met |
| Dynamic range, dark current to 10 nA, on the model | at least 100 dB | 99.94 dB | 99.99 dB | 95.34 dB | 95.33 dB | missed (stretch) |
| Logic bench around the model, failed checks | 0 | 0 |  |  |  | met |
| Outputs unknown after reset in Icarus | 0 | 0 |  |  |  | met |
| Router violations in the stock flow | 0 | 0 |  |  |  | met |
| Setup and hold slack at the slow library, 5% derate | at least 0 ns | 1.40 ns, 0.60 ns |  |  |  | met |
| Setup and hold slack at the fast library, 5% derate | at least 0 ns | 1.81 ns, 0.15 ns |  |  |  | met |
| Noise at 70 C and 1.62 V (our own row) | 0.6 mV | 0.546 mV | 0.546 mV | 0.549 mV | 0.574 mV | met, thin (4% to spare) |
| Noise referred differentially (our own row) | 0.6 mV | 0.511 mV | 0.477 mV | 0.576 mV | 0.616 mV | missed at fs_70c_1v62, pending |
| Pair headroom at the 0.2 V trip, well 50 mV low (our own row) | at least 50 mV | 289 mV | 334 mV | 226 mV | 54 mV | met, thin (8% to spare) |
| Pair headroom at 70 C and 1.62 V (our own row) | at least 50 mV | 219 mV | 263 mV | 175 mV | 54 mV | met, thin (8% to spare) |
| Supply ripple on pd, 10 kHz to 100 MHz (our own row) | 5 % | 10.6 % | 10 % | 11.7 % | 12.6 % | missed, pending |
| Bias loop overshoot after a 10% step (our own row) | 20 % | 0 % | 0 % | 0 % | 0 % | met |
| Bias loop settling to 1% (our own row) | 2000 ns | 679 ns | 660 ns | 728 ns | 738 ns | met |
| Start from the zero-current bias state (our own row) | 10 us | 2.47 us | 2.99 us | 1.89 us | 2.31 us | met |
| Preamp tail current spread, 30 samples (our own row) | none | 6.75% | 7.29% | 6.06% | 6.04% | measured (stretch) |
| Dark pixel's interval within the counter, on the model (our own row) | 335.5 ms | 290.5 ms | 307.7 ms | 163.1 ms | 170.2 ms | met, thin (8% to spare) |

The logic and flow rows have no process corner, so they stand at
tt_27c_1v80 alone. The flow times its own slow (1.60 V, 100 C) and fast
(1.95 V, -40 C) libraries. The slow setup slack is the 2 ns bound on the
asynchronous inputs into their first synchroniser flop. Between registers
the slack is about 8.5 ns. The count error of the conversion rows is the
residue of one clock's quantisation: both trips pass the same
synchroniser, so the count lies within one clock of the crossing interval,
and where in that clock the interval ends moves with the node's
capacitance.

The `noise` row refers the comparator's noise to `pd`, where the signal
enters, with the reference entering through its 5 kOhm, 1 pF line. Referred
differentially, with half the source on each input and the reference half
after its line, it reads about 8% higher, and our own row
`noise_differential` misses at fs_70c_1v62 (0.602 and 0.616 mV). The noise
goes about as the inverse square root of the tail current, and the 4% left
on the power row does not buy the 5% more current that this needs, so the
row stands on `signoff/pending`.

Our own row `pd_supply_coupling` takes the ripple on `pd` over the ripple
on `vdd` from an `.ac` run with `pd` held at 0.4 V through 10 GOhm and `sel`
high, and judges its largest value from 10 kHz to 100 MHz. With the pair's
well on its filter, `pd` takes 1.3 to 1.5% at 100 kHz (43% before), 3.4 to
4.8% at 1 MHz and 2.7 to 3.4% at 10 MHz, but 10.0 to 12.6% near 100 MHz.
Above 10 MHz the tail moves by up to 47% of the ripple through its
junctions and 26 fF of tail-array wiring to `vdd` and `vbp`, and the
`pd`-side device's overlap carries it to `pd`. Between 0.3 and 3 MHz the
bench's 0.5 pF across the bias source modulates the `vbp` leg. The row
stands on `signoff/pending`, and the tail array is drawn again with the
pixel's layout.

The dynamic range is the dark interval over the interval at 10 nA on the
model, which is 10 nA over the node's dark floor. With the bench's 100 fA
dark current it can reach 100 dB only if nothing else discharges the node.
At 27 C and 0 C it misses by 0.06 dB or less, because of the comparator's
delay at 10 nA and the node's leakage (0.65 fA at tt_27c_1v80). At 70 C the
reset switch's `pd` diffusion leaks 71 fA, so the floor is 171 fA and the
range is 95.3 dB. It is a stretch row and gates nothing.

The model agreement reads 0.11 to 0.29%, up from 0.03%, because the model
does not carry the pair's well: its node charge comes from ramps at the
conversion's slopes, and the well's sag and slow relaxation are not in it.
The records that `make model-records` wrote (in
[doc/model_records.rst](doc/model_records.rst)) are from the channel
before the well change, at commit 0840558, and were not run again. On a
thousand pixels at 10 nA they gave a fixed-pattern spread of the
two-reference interval of 0.056% to 0.32%, and 0.16% to 0.38% with one
frame's comparator noise.

The spread rows use the combined device models that `signoff` loads, whose
MIM mismatch term (0.47% times the square root of 1 um2 over the plate area)
is 0.24% of the 2 x 2 um plate, or 0.03% of the 74 fF node. The stock
`cap_mim_m3_1` model of the kit (2.8% over the square root of the plate
area in um2) gives 1.4% of the plate, about 0.13 fF or 0.17% of the node. As
an estimate that is not simulated, the root sum of squares of that term and
the worst simulated spread (0.38% at fs_70c_1v62) is 0.42%, still inside
the 0.5% goal. The combined models vary only the threshold of a MOS device,
with no gate-area or oxide term, so the pair's gate capacitance, about half
of the node, is the same in every sample. Each mismatch sample also prints
its trip offsets and delays; the offsets (about 5 mV sigma) cancel in the
interval, while the single-reference interval, which keeps them, spreads by
up to 2.1%. Each sample also prints the preamp tail current, which spreads
by 6.0 to 7.3%, most of it from the bias's single 2/2 output unit and the
single diode unit. Larger units for both are left for the row's bias.

At the reference switch `pd` dips by 16 to 25 mV within 30 ns
(`switch_peak_signed_mv`, printed with no limit) and recovers during the
blanking, long before the second trip. The step that the kickback row
judges, between lines fitted before the switch and 30 to 50 ns after it, is
3.9 to 5.6 mV. It is larger than on the schematic (1.8 mV) because the
interdigitated gate straps inside the preamp couple 0.42 fF from `vsel`
onto `pd`, and about 0.5 mV of it is the pair's well, which the tail's step
moves through the pair's channel and junctions.

Each drawn leaf and the assembled channel has its own configuration of kind
`analog`, which runs DRC (the kit's KLayout deck and Magic's full rules),
LVS and extraction, and holds one or more rows on that cell alone at the
same four corners. Their figures come from the same CI run, in which all
ten ended SIGNOFF PASS.

| Configuration | Row | Limit | Worst (corner) | DRC, LVS | Status |
|---|---|---|---|---|---|
| `reset_switch` | `reset_level` | at least 0.8 V | 0.881 V (ss_0c_1v62) | pass, pass | met, SIGNOFF PASS |
| `reset_switch` | `off_leakage` | at most 100 fA | 70.5 fA (fs_70c_1v62) | pass, pass | met, SIGNOFF PASS |
| `pd_cap` | `plate_capacitance` | 7 to 13.5 fF | 8.2 fF (ff_70c_1v98) | pass, pass | met, SIGNOFF PASS |
| `ref_select` | `reference_settling` | at most 40 ns | 22.2 ns (ss_0c_1v62) | pass, pass | met, SIGNOFF PASS |
| `preamp` | `pair_headroom`, well 50 mV low | at least 50 mV | 54.4 mV (fs_70c_1v62) | pass, pass | met, thin, SIGNOFF PASS |
| `preamp` | `preamp_gain` | at least 5 | 6.59 (fs_70c_1v62) | pass, pass | met, SIGNOFF PASS |
| `gain_stage` | `threshold_offset` | -50 to 50 mV | 21.3 mV (fs_70c_1v62) | pass, pass | met, SIGNOFF PASS |
| `bias` | `vbp_leg_current` | 158 to 175 nA | 168 nA (ff_70c_1v98) | pass, pass | met, SIGNOFF PASS |
| `well_filter` | `well_precharge` | at most 1000 ns | 192 ns (ss_0c_1v62) | pass, pass | met, SIGNOFF PASS |
| `well_filter` | `well_hold`, 1 pA drawn | at most 10 mV | 5.9 mV (fs_70c_1v62) | pass, pass | met, SIGNOFF PASS |
| `well_filter` | `well_ripple` at 10 kHz | at most 2% | 1.41% (ss_0c_1v62) | pass, pass | met, SIGNOFF PASS |
| `hold_bias` | `hold_current` | 2 to 20 pA | 3.9 pA (fs_70c_1v62), 13.8 pA (ss_0c_1v62) | pass, pass | met, SIGNOFF PASS |
| `well_cap` | `well_capacitance` | at least 0.8 pF | 0.885 pF (fs_70c_1v62) | pass, pass | met, SIGNOFF PASS |
| `channel` | `noise` | at most 0.6 mV | 0.574 mV (fs_70c_1v62 vref=0.2) | pass, pass | met, thin, SIGNOFF PASS |

Planted faults, each a patch applied to a copy of the project by the
`faults` check:

| Fault | Where | Caught by, in the CI run of 1f2066e |
|---|---|---|
| `comp_beside_pd`: `comp` routed on metal1 beside the unshielded `pd` run | `layout/channel.tcl` | `kickback_trip`, 11.5 to 13.7 mV at the four corners against 10 mV |
| `swapped_comparator_inputs`: `pd` and `vsel` exchanged at the comparator | `spice/channel.spice` | LVS of the channel configuration |
| `pd_cap_example_size`: the node capacitor drawn at the generator's example plate of 3.4 x 3.4 um | `layout/pd_cap.tcl` | `model_dark_in_range`, 386 ms at ss_0c_1v62 against 335.5 ms, and above it at tt_27c_1v80 too |
| `stuck_bound_one_clock_long`: the recovery bound compares with `RECOVERY_CLOCKS` in place of `RECOVERY_CLOCKS - 1` | `rtl/sequencer.sv` | `logic_bench`, 2 failed checks in `stuck_low_after_switch` (count 15, expected 14) |

Each block's shortest bench was also run once at the crossings of the
ranges (tt, ff, sf and fs at 70 C and 1.62 V, sf and fs at 0 C and 1.62 V,
and passives against transistors), outside CI, by `make cross-corners`,
and every row met there. That record, `doc/cross_corners.rst`, is from the
channel before the well change and was not run again. The target now also
runs the well filter's, hold bias's and well capacitor's own benches and
the supply coupling, and records a missed row before it fails. The three
new leaves' benches were run at the same crossings by `signoff sim` on
their crossing configurations at commit 1f2066e: every row met, the
closest being `well_hold` at 7.7 mV (sf_70c_1v62) against 10 mV and
`well_ripple` at 1.41% (ss_0c_1v62) against 2%.

`signoff/pending` lists the two missed rows of our own above, with their
figures. Every row and part of the specification is built, and every row
of it that gates is met. The one row of the specification that is missed
is the dynamic-range stretch row, which gates nothing.

## Blocks

The analog leaves are xschem schematics in `xschem/`, with the reason for each
size beside the device. `spice/comparator.spice` and `spice/channel.spice` are
hand-written above them, and `spice/logic.spice` holds the sequencer's
crossings to the analog side.

| Block | Ports | Devices |
|---|---|---|
| `reset_switch` | vdd pd rst vss | nfet_01v8 0.42/4 source follower from vdd |
| `pd_cap` | pd vss | cap_mim_m3_1 2 x 2 um, about 9 fF |
| `preamp` | vdd vss inp inn out vbp nw | pfet_01v8_lvt pair 20/1 in four fingers each, in its own n-well `nw`, nfet_01v8_lvt mirror 12/0.35 with 11.7 kOhm of res_high_po in each source, pfet tail of 22 units of 3/2 at 3.67 uA around the 3/2 diode that sets vbp |
| `gain_stage` | vdd vss in out vbp | nfet_01v8_lvt common source 1.4/0.25 with a 0.33 uA pfet load (two 3/2 units) from a filtered vbp, then an inverter |
| `ref_select` | vdd vss vref1 vref2 sel out | two CMOS transmission gates 0.84/0.15 with half-size dummies, local inverter for `sel_b` |
| `bias` | vdd vss ibias vbp | low-voltage cascode nfet mirror of 2/2 units (lvt cascodes) from the 1 uA bench current, cascode gate from an uncascoded device on the input gate; its output cascode sinks the 0.167 uA leg from the vbp diode in the preamp |
| `well_filter` | vdd vss rst vh nw | inverter on rst driving a 0.42/0.5 pfet precharge switch from vdd to nw, a hold of two 0.42/10 pfets in series on vh, and a 1 pF nfet MOS capacitor (24/5) |
| `hold_bias` | vdd vss ibias vh | four 0.5/10 nfets in series on the bias mirror's input gate (3 to 5 nA) into a 32/0.5 pfet diode in eight fingers |
| `well_cap` | nw vss | second well capacitor, nfet MOS capacitor 15/7.5, 0.9 pF |
| `sequencer` | clk rst comp sel done early stuck count[23:0] | two-flop synchronisers, arming during `rst`, recovery check after blanking, 24-bit saturating counter (`rtl/`) |

## Layout

Each leaf is one Magic Tcl script in `layout/`, which places the kit's
generators and draws its own wires. The helpers in `layout/common/` open and
write a cell and paint boxes in um, and place a generated device at a known
corner of its guard ring. Matching:

- the preamp pair is one 10-finger device in the order dummy, A A, B B, B B,
  A A, dummy, in its own n-well and tap ring (`nw`), 1.47 um from the
  tail's well, and the mirror is six pieces in the order dummy, A, B, B, A,
  dummy, since each side has its own source resistor
- the preamp tail is five rows of seven 3/2 fingers with the vbp diode as
  the centre finger of the centre row; every row ends in a dummy, the diode
  has a dummy gated off from vdd on each side, and the 22 tail units lie
  point-symmetrically about it, 11 with the source on each side
- the mirror's source resistors are one four-strip device (dummy, R1, R2,
  dummy)
- the bias input and output units are one array (dummy, three inputs,
  output, three inputs, dummy), and the cascodes likewise
- the transmission gates sit beside their dummies, mirrored about the
  output

`layout/channel.tcl` places the nine leaves and draws every route by hand.
`pd` is 4.5 um of metal1 from the capacitor's via stack past the reset
switch's source into `inp`, with a vss line on each side. `nw` leaves the
preamp on metal3 below the mirror and runs right to the well filter and
left to the second well capacitor; `rst` reaches the well filter on
metal4 across the channel. The extraction gives `pd` 0.42 fF to `vsel` (almost all inside
the preamp, between the interdigitated gate straps), 1.9 fF to `nw`,
1.2 fF to the tail, 1.0 fF to the mirror diode node, 0.6 fF to `vdd`,
0.2 fF to `rst`, 0.07 fF to the preamp output and none to `comp`, `sel` or
`sel_b` above 0.002 fF. The areas are from the CI run of 1f2066e, and the
wiring is the sum of the extraction's coupling lines in the same run,
those to `vss` included.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| `reset_switch` | 12 | 4.4 |
| `pd_cap` | 11 | 0.7 |
| `ref_select` | 60 | 18.1 |
| `preamp` | 963 | 137.3 |
| `gain_stage` | 157 | 29.9 |
| `bias` | 330 | 49.1 |
| `well_filter` | 266 | 29.7 |
| `hold_bias` | 163 | 28.5 |
| `well_cap` | 158 | 5.5 |
| `channel` | 3571 | 340.1 |

## Conversion sequence

- While `rst` is high (2 us in the benches) `pd` is charged, the pair's well
  is tied to `vdd` (within 10 mV in 110 to 190 ns from 0 V), `sel` is low
  and the counter is clear. The sequencer arms once it has seen the synchronised
  `comp` high for two clocks.
- The first synchronised trip starts the counter and raises `sel`. The
  comparator is blanked for four clocks counted at the comparator from the
  clock where `sel` rises, which is six clocks at the synchroniser output.
- After blanking the sequencer waits for a synchronised high `comp` before
  it accepts the second trip.
- The second synchronised trip stops the counter and raises `done`. The count
  holds until the next `rst` and saturates at all ones.
- A trip before arming sets `early` and nothing is counted.
- If `comp` is not seen high within eight clocks after blanking (samples
  up to 240 ns after `sel` rises), `stuck` is set 280 ns after `sel`, `done`
  never rises, and the count holds the 14 clocks from the first trip to the
  flag until the next `rst`. A photocurrent above about 190 nA, far above
  the specified 10 nA, crosses both references within 150 ns and also sets
  `stuck`, so the flag means a comparator fault or light over the range.

Both trips pass the same synchroniser, so its latency cancels and the count
lies within one clock of the crossing-time interval. The shortest interval
that can be measured is eight clocks (160 ns).

## Running it

The project needs these tools, all present on the `chip` machine image:

- `signoff`, the sign-off command. It runs the benches at every corner and
  holds each figure to the specification. Only a run whose last line is
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
  `signoff/pending`.
- ngspice 45 with d_cosim, Verilator (through `ngspice vlnggen`), Icarus
  Verilog, xschem, Magic, Netgen, KLayout and the sky130A PDK under
  `$PDK_ROOT`.
- The stock OpenROAD flow under `$FLOW_HOME` (platform sky130hd) with
  OpenROAD and Yosys.
- Tcl 8.6 with tcltest (Debian's `tcl` package), and gnuplot for the plots.

Two commands set up and run everything on a fresh machine:

```
make conversion   # builds, then simulates one conversion at 10 nA, tt_27c_1v80, and prints its figures
make test         # builds, then runs the Tcl tests and signoff run on every configuration in signoff/
```

Outside CI:

- `make model CORNER=tt_27c_1v80` characterises the extracted channel at one
  corner, runs the real-number model and a transistor conversion at 1 nA,
  and prints the comparison.
- `make model-records` runs the model's transfer from dark to 10 nA and its
  thousand-pixel spread at the four corners, writes
  `doc/model_records.rst` and redraws `doc/transfer.png` and
  `doc/spread.png` from the tt_27c_1v80 runs (about 15 minutes on 4 cores).
- `make noise-plot` redraws `doc/noise_density.png` from the noise bench at
  tt_27c_1v80.
- `make flow` and `make logic-reset` run the sequencer's flow and reset test
  on their own.
- `make preamp-dc` prints the pair's headroom around both trip points at the
  four corners.
- `make cross-corners` runs each block's shortest bench at the crossings of
  the ranges and writes `doc/cross_corners.rst`.
- `make plot` and `make layout-png` redraw the two pictures above.

`.ci/run` installs what it uses and runs `make test`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | comparator, channel and sequencer crossings |
| `layout/` | Magic Tcl script of each leaf and of the channel, and their shared helpers |
| `rtl/` | sequencer, counter and synchroniser, and the d_cosim wrapper |
| `model/` | real-number model of the channel, its testbench and the block characterisation |
| `flow/` | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice decks and their Tcl post scripts, the model, logic and reset benches |
| `scripts/` | raw-file reader, measurements, plots, the record and datasheet-table generators |
| `tests/` | tcltest files, the Icarus sequencer testbench, test inputs, planted faults |
| `signoff/` | configurations, locked limits and the pending list |
| `crossings/` | configurations that add the crossings of the ranges, for `make cross-corners` |
| `records/` | the configuration of the model records, for `make model-records` |
| `doc/` | datasheet, design review table, design notes, records, pictures |
