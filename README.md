# NESTIC

NESTIC is a time-domain pixel channel for a high-dynamic-range image sensor,
on SKY130 at 1.8 V. The photodiode node `pd` is reset towards the supply and
discharges under its photocurrent past two references in turn, 0.6 V and then
0.2 V, through one comparator. The channel counts the 50 MHz clock between the
two trips. The reset level, its kTC noise and the comparator offset appear in
both trip times, so they cancel in the interval, which is
`C_node * 0.4 V / (I_ph + I_dark)`: about 2.8 us at 10 nA on the 70 fF node.

```
  vrow --[row driver buf_2]-- rst --> [reset_switch] --+
                                                         |
  bench photodiode (30 fF, 100 fA, iph) ------- pd ------+--[pd_cap]
                                                         |
                                                     inp v
  vref1 0.6 V --+                                  +---------+    +------------+
                +--[ref_select]-- vsel ------ inn ->| preamp  |--->| gain_stage |--> comp
  vref2 0.2 V --+        ^                         +---------+    +------------+     |
                         |                              ^ vbp          ^ vbp          |
  ibias 1 uA --[bias]----|------------------------------+--------------+              |
                         |                                                            v
                         +-- sel --[buf_1]-- sequencer and 24-bit counter <--[buf_1]--+
                                             (SystemVerilog in d_cosim)     clk, rst through buf_1
```

![A conversion at 10 nA, tt_27c_1v80, from the schematic](doc/conversion.png)

The waveform is one conversion at 10 nA at tt_27c_1v80, made by `make plot`
(`scripts/plot_conversion.tcl` draws it from that run's raw file). `comp`
falls at the 0.6 V trip, the sequencer raises `sel` and the comparator moves
to 0.2 V, `comp` falls again at the second trip and `done` holds the count.

## Results

All figures come from the schematic, in the CI run of 2026-12-20 (`.ci/run`
on a clean clone, whose `signoff run signoff/nestic.toml` ended SIGNOFF OPEN).
No leaf is drawn yet, so no figure comes from an extracted layout, and the
model does not exist yet. The noise figures are estimates from `.noise`, since
ngspice has no periodic noise analysis.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion at typical, count against interval | 1 LSB | 0.012 LSB | tt_27c_1v80 | met |
| Conversion at every corner | 1 LSB | 0.34 LSB | ss_0c_1v62 | met |
| Spread at 10 nA, sigma over mean, 30 samples | 1.5% | 0.14% | ff_70c_1v98 | met (stretch goal 0.5% met) |
| Spread of the single-reference interval, for comparison | none | 5.1% | ss_0c_1v62 | measured |
| Reset rejection, 1 nA and 10 nA | 1% | 0.0014% | tt_27c_1v80, 10 nA | met |
| Kickback at the first trip | 10 mV | 0.006 mV | ss_0c_1v62 | met |
| Kickback at the reference switch | 10 mV | 0.48 mV | ff_70c_1v98 | met |
| Linearity, 1 nA to 10 nA | 3% | 0.08% | ff_70c_1v98 | met |
| Comparator noise, 10 kHz to 100 MHz, at 0.6 V and 0.2 V | 0.6 mV | 0.596 mV | ff_70c_1v98, 0.2 V | met |
| Power, analog supply with the bias current | 10 uW | 8.99 uW | tt_27c_1v80 | met |
| Start-up of the preamp tail current | 10 us | 10.06 us | ff_70c_1v98 | missed, pending |
| Noise at ff, 70 C and 1.62 V (our own row) | 0.6 mV | 0.628 mV | ff_70c_1v98 at 1.62 V, 0.2 V | missed, pending |
| Model agreement, dynamic range, logic bench, reset test, flow | | | | not built, pending |

Every open item and its reason is in `signoff/pending`. The run's whole table
is written to `build/signoff/nestic/spec/table.md`.

## Blocks

The analog leaves are xschem schematics in `xschem/`, with the reason for each
size beside the device. `spice/comparator.spice` and `spice/channel.spice` are
hand-written above them, and `spice/logic.spice` holds the sequencer's
crossings to the analog side.

| Block | Ports | Devices |
|---|---|---|
| `reset_switch` | vdd pd rst vss | nfet_01v8 0.42/4 source follower from vdd |
| `pd_cap` | pd vss | cap_mim_m3_1 3.4 x 3.4 um, about 25 fF |
| `preamp` | vdd vss inp inn out vbp | pfet_01v8_lvt pair 16/0.5 (n-well on vdd), nfet_01v8_lvt mirror 2/0.35, pfet tail 57/2 at 3.2 uA |
| `gain_stage` | vdd vss in out vbp | nfet_01v8_lvt common source 1.4/0.25 with a 0.33 uA pfet load from a filtered vbp, then an inverter |
| `ref_select` | vdd vss vref1 vref2 sel out | two CMOS transmission gates 0.84/0.15 with half-size dummies, local inverter for `sel_b` |
| `bias` | vdd vss ibias vbp | low-voltage cascode nfet mirror (lvt cascodes) from the 1 uA bench current, cascode gate from an uncascoded device on the input gate, 0.33 uA pfet leg for vbp |
| `sequencer` | clk rst comp sel done early count[23:0] | two-flop synchronisers, arming during `rst`, 24-bit saturating counter (`rtl/`) |

## Conversion sequence

- While `rst` is high (2 us in the benches) `pd` is charged, `sel` is low and
  the counter is clear. The sequencer arms once it has seen the synchronised
  `comp` high for two clocks.
- The first synchronised trip starts the counter and raises `sel`. The
  comparator is blanked for four clocks counted at the comparator from the
  clock where `sel` rises, which is six clocks at the synchroniser output.
- The second synchronised trip stops the counter and raises `done`. The count
  holds until the next `rst` and saturates at all ones.
- A trip before arming sets `early` and nothing is counted.

Both trips pass the same synchroniser, so its latency cancels and the count
lies within one clock of the crossing-time interval.

## Running it

The project needs these tools, all present on the `chip` machine image:

- `signoff`, the sign-off command. It runs the benches at every corner and
  holds each figure to the specification. Only a run whose last line is
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
  `signoff/pending`.
- ngspice 45 with d_cosim, Verilator (through `ngspice vlnggen`), Icarus
  Verilog, xschem, and the sky130A PDK under `$PDK_ROOT`.
- Tcl 8.6 with tcltest, and gnuplot for `make plot`.

Two commands set up and run everything on a fresh machine:

```
make conversion   # builds, then simulates one conversion at 10 nA, tt_27c_1v80, and prints its figures
make test         # builds, then runs the Tcl tests and signoff run signoff/nestic.toml
```

`make preamp-dc` prints the pair's headroom around both trip points at the
three corners. `.ci/run` installs what it uses and runs `make test`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | comparator, channel and sequencer crossings |
| `rtl/` | sequencer, counter and synchroniser, and the d_cosim wrapper |
| `benches/` | ngspice decks and their Tcl post scripts |
| `scripts/` | raw-file reader, measurements and the waveform plot |
| `tests/` | tcltest files, the Icarus sequencer testbench, planted faults |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table and design notes |
