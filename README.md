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
`signoff run signoff/nestic.toml` at commit 0840558 on 2026-12-21, which
ended SIGNOFF PASS: 24 of 24 rows, the lock and 3 of 3 planted faults. It
ran on 8 cores beside `make model-records` and took 26 minutes. Later
commits let the measurement procedures share their sigma and deviation
code, let the logic benches share their Icarus runner, and added the
documents and plots. `.ci/run` on a clean clone of commit bf24d34 with an
empty HOME then passed the 324 Tcl tests, ended SIGNOFF PASS in all eight
configurations and gave the same `values.csv` in each as the runs cited
here. It took 18.5 minutes on 8 cores.

Every row of the specification is judged on the extracted channel or on
the model built from it: each bench that instantiates the channel
(conversion, mismatch, reset rejection, kickback, linearity, power, noise)
simulates the channel as Magic extracts it, with the coupling capacitance of
its routes, `preamp_dc`, `startup` and `bias_step` simulate the drawn
leaves' own extractions, and the model bench characterises the extracted
channel at each corner. The kit's buffer cells at the logic crossings are
the kit's SPICE. The run folders' `cells.spice` name each netlist
("channel, extracted by Magic"). Note that `signoff` labels the rows of the
`models` configuration "on the schematic" all the same, while the
channel's own `analog` configuration labels the same netlist "on the
layout". The noise figures are estimates from `.noise`, since ngspice has
no periodic noise analysis. Figures are worst cases over the corner's runs;
a row met with under 10% to spare is called thin.

| Row | Limit | tt_27c_1v80 | ss_0c_1v62 | ff_70c_1v98 | fs_70c_1v62 | Status |
|---|---|---|---|---|---|---|
| Conversion at typical, count against interval | 1 LSB | 0.067 LSB |  |  |  | met |
| Conversion at every corner | 1 LSB | 0.067 LSB | 0.045 LSB | 0.157 LSB | 0.145 LSB | met |
| Spread at 10 nA, sigma over mean, 30 samples | 1.5% | 0.09% | 0.10% | 0.08% | 0.27% | met |
| Spread, stretch goal | 0.5% | 0.09% | 0.10% | 0.08% | 0.27% | met (stretch) |
| Spread of the single-reference interval, for comparison | none | 1.32% | 2.21% | 0.92% | 2.00% | measured |
| Reset rejection, 1 nA and 10 nA | 1 % | 0.00023 % | 0.00067 % | 0.00043 % | 0.0015 % | met |
| Kickback at the first trip | 10 mV | 0.066 mV | 0.055 mV | 0.072 mV | 0.071 mV | met |
| Kickback at the reference switch | 10 mV | 3.59 mV | 3.10 mV | 4.33 mV | 4.44 mV | met |
| Linearity, 1 nA to 10 nA | 3 % | 0.082 % | 0.079 % | 0.097 % | 0.103 % | met |
| Comparator noise, 10 kHz to 100 MHz, at 0.6 V and 0.2 V | 0.6 mV | 0.470 mV | 0.440 mV | 0.530 mV | 0.570 mV | met, thin (5% to spare) |
| Power, analog supply with the bias current | 10 uW | 9.60 uW |  |  |  | met, thin (4% to spare) |
| Start-up of the preamp tail current | 10 us | 2.84 us | 3.20 us | 2.51 us | 2.84 us | met |
| Model against transistors, interval at 1 nA | 2 % | 0.027 % | 0.026 % | 0.023 % | 0.024 % | met |
| Dynamic range, dark current to 10 nA, on the model | at least 100 dB | 99.94 dB | 99.99 dB | 95.34 dB | 95.33 dB | missed (stretch) |
| Logic bench around the model, failed checks | 0 | 0 |  |  |  | met |
| Outputs unknown after reset in Icarus | 0 | 0 |  |  |  | met |
| Router violations in the stock flow | 0 | 0 |  |  |  | met |
| Setup and hold slack at the slow library, 5% derate | at least 0 ns | 1.40 ns, 0.60 ns |  |  |  | met |
| Setup and hold slack at the fast library, 5% derate | at least 0 ns | 1.81 ns, 0.15 ns |  |  |  | met |
| Noise at 70 C and 1.62 V (our own row) | 0.6 mV | 0.543 mV | 0.542 mV | 0.548 mV | 0.570 mV | met, thin (5% to spare) |
| Pair headroom at the 0.2 V trip (our own row) | at least 50 mV | 293 mV | 339 mV | 230 mV | 57.2 mV | met |
| Pair headroom at 70 C and 1.62 V (our own row) | at least 50 mV | 223 mV | 268 mV | 179 mV | 57.2 mV | met |
| Bias loop overshoot after a 10% step (our own row) | 20 % | 0 % | 0 % | 0 % | 0 % | met |
| Bias loop settling to 1% (our own row) | 2000 ns | 663 ns | 644 ns | 710 ns | 722 ns | met |
| Dark pixel's interval within the counter, on the model (our own row) | 335.5 ms | 294.3 ms | 312.4 ms | 165.1 ms | 172.3 ms | met, thin (7% to spare) |

The logic and flow rows have no process corner, so they stand at
tt_27c_1v80 alone. The flow times its own slow (1.60 V, 100 C) and fast
(1.95 V, -40 C) libraries. The slow setup slack is the 2 ns bound on the
asynchronous inputs into their first synchroniser flop. Between registers
the slack is about 8.5 ns.

The dynamic range is the dark interval over the interval at 10 nA on the
model, which is 10 nA over the node's dark floor. With the bench's 100 fA
dark current it can reach 100 dB only if nothing else discharges the node.
At 27 C and 0 C it misses by 0.06 dB or less, because of the comparator's
delay at 10 nA and the node's leakage (0.65 fA at tt_27c_1v80). At 70 C the
reset switch's `pd` diffusion leaks 71 fA, so the floor is 171 fA and the
range is 95.3 dB. It is a stretch row and gates nothing.

The model's own records, too long for CI, are in
[doc/model_records.rst](doc/model_records.rst) (`make model-records`). On a
thousand pixels at 10 nA the fixed-pattern spread of the two-reference
interval is 0.056% to 0.32% and that of the single-reference interval 0.75%
to 1.78%. With one frame's comparator noise the two-reference spread is
0.16% to 0.38%. Interval times photocurrent stays within 0.4% from 1 nA to
10 nA, one conversion each with its noise, and within 1% down to 10 pA.

The spread rows use the combined device models that `signoff` loads, whose
MIM mismatch term (0.47% times the square root of 1 um2 over the plate area)
is 0.24% of the 2 x 2 um plate, or 0.03% of the 74 fF node. The stock
`cap_mim_m3_1` model of the kit (2.8% over the square root of the plate
area in um2) gives 1.4% of the plate, about 0.13 fF or 0.17% of the node. As
an estimate that is not simulated, the root sum of squares of that term and
the worst simulated spread (0.27% at fs_70c_1v62) is 0.32%, still inside the
0.5% goal. The bench photodiode's own 30 fF does not vary. Each mismatch
sample also prints its trip offsets and delays; the offsets (about 5 mV
sigma) cancel in the interval, while the single-reference interval, which
keeps them, spreads by up to 2.2%.

At the reference switch `pd` dips by 15 to 25 mV within 30 ns
(`switch_peak_signed_mv`, printed with no limit) and recovers during the
blanking, long before the second trip. The step that the kickback row
judges, between lines fitted before the switch and 30 to 50 ns after it, is
3.1 to 4.4 mV. It is larger than on the schematic (1.8 mV) because the
interdigitated gate straps inside the preamp couple 0.42 fF from `vsel`
onto `pd`. The printed slope change after the switch (11 to 18%) is taken
while `pd` is still recovering.

Each drawn leaf and the assembled channel has its own configuration of kind
`analog`, which runs DRC (the kit's KLayout deck and Magic's full rules),
LVS and extraction, and holds one or two rows on that cell alone at the same
four corners. Their figures come from the CI run of 2026-12-20 at commit
bda832a, in which all seven ended SIGNOFF PASS. No leaf, layout or
configuration that they judge has changed since.

| Configuration | Row | Limit | Worst (corner) | DRC, LVS | Status |
|---|---|---|---|---|---|
| `reset_switch` | `reset_level` | at least 0.8 V | 0.881 V (ss_0c_1v62) | pass, pass | met, SIGNOFF PASS |
| `reset_switch` | `off_leakage` | at most 100 fA | 70.5 fA (fs_70c_1v62) | pass, pass | met, SIGNOFF PASS |
| `pd_cap` | `plate_capacitance` | 7 to 13.5 fF | 8.2 fF (ff_70c_1v98) | pass, pass | met, SIGNOFF PASS |
| `ref_select` | `reference_settling` | at most 40 ns | 22.2 ns (ss_0c_1v62) | pass, pass | met, SIGNOFF PASS |
| `preamp` | `pair_headroom` | at least 50 mV | 57.7 mV (fs_70c_1v62) | pass, pass | met, SIGNOFF PASS |
| `preamp` | `preamp_gain` | at least 5 | 7.28 (fs_70c_1v62) | pass, pass | met, SIGNOFF PASS |
| `gain_stage` | `threshold_offset` | -50 to 50 mV | 21.3 mV (fs_70c_1v62) | pass, pass | met, SIGNOFF PASS |
| `bias` | `vbp_leg_current` | 158 to 175 nA | 168 nA (ff_70c_1v98) | pass, pass | met, SIGNOFF PASS |
| `channel` | `noise` | at most 0.6 mV | 0.57 mV (fs_70c_1v62 vref=0.2) | pass, pass | met, SIGNOFF PASS |

Planted faults, each a patch applied to a copy of the project by the
`faults` check:

| Fault | Where | Caught by, in the run of 0840558 |
|---|---|---|
| `comp_beside_pd`: `comp` routed on metal1 beside the unshielded `pd` run | `layout/channel.tcl` | `kickback_trip`, 11.1 to 13.5 mV at the four corners against 10 mV |
| `swapped_comparator_inputs`: `pd` and `vsel` exchanged at the comparator | `spice/channel.spice` | LVS of the channel configuration |
| `pd_cap_example_size`: the node capacitor drawn at the generator's example plate of 3.4 x 3.4 um | `layout/pd_cap.tcl` | `model_dark_in_range`, 390 ms at ss_0c_1v62 against 335.5 ms, and above it at tt_27c_1v80 too |
| `stuck_bound_one_clock_long`: the recovery bound compares with `RECOVERY_CLOCKS` in place of `RECOVERY_CLOCKS - 1` | `rtl/sequencer.sv` | `logic_bench`, 2 failed checks in `stuck_low_after_switch` (count 15, expected 14) |

The swapped inputs were first caught by `conversion_typical`. Now that every
channel bench simulates the extracted channel, a slip in the channel's
netlist no longer reaches a simulation, and LVS is the check that guards it.

Each block's shortest bench was also run once at the crossings of the
ranges (tt, ff, sf and fs at 70 C and 1.62 V, sf and fs at 0 C and 1.62 V,
and passives against transistors), outside CI, by `make cross-corners`.
Every row met there, and the record is `doc/cross_corners.rst`.

`signoff/pending` lists nothing: every row and part of the specification is
built, and every row that gates is met. The one row missed is the
dynamic-range stretch row above, which gates nothing.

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
metal4 across the channel. AREAS_AND_WIRING_SENTENCE

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| `reset_switch` | 12 | 1.9 |
| `pd_cap` | 11 | 0.7 |
| `ref_select` | 60 | 16.1 |
| `preamp` | 774 | 113.3 |
| `gain_stage` | 157 | 27.8 |
| `bias` | 403 | 54.3 |
| `channel` | 3125 | 233.5 |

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
