Design notes
============

Failures met while building the channel, each with its cause and fix.
Figures are from the schematic, made by ``signoff sim`` on the bench and
corner named.

Comparator noise
----------------

The first comparator ran its preamp tail at 1.4 uA. ``noise`` read 0.79 and
0.83 mV at tt_27c_1v80 (0.6 V and 0.2 V), 0.76 and 0.78 mV at ss_0c_1v62
and 0.87 and 0.91 mV at ff_70c_1v98 against the 0.6 mV limit. The
input-referred density is white up to 100 MHz, so only the pair's and the
mirror's thermal noise count, and at ff the mirror gives about two thirds of
it. Wider pairs brought it to 0.70 mV and mirror lengths did nothing. The
mirror cannot go into strong inversion, because its diode voltage would break
the pair's headroom at 0.2 V.

Fix: the tail is 3.2 uA (pfet 57/2 in 19 fingers against the 6/2 diode of a
0.33 uA leg) and the pair is pfet_01v8_lvt 16/0.5. The longer pair raises
Vsg, which pays for the headroom. The gain stage load and the vbp leg drop to
0.33 uA each to keep the power row. ``noise`` now reads 0.54/0.53 mV (tt),
0.51/0.50 mV (ss) and 0.59/0.60 mV (ff).

Pair headroom at the fs corner
------------------------------

At the kit's fs process, 70 C and 1.62 V the pd-side pair device of the
16/0.5 pair sat at Vsd 42 mV against a Vdsat of 95 mV at the 0.2 V trip.
``preamp_dc`` read a margin of -53 mV, the preamp's swing over 40 mV of
input fell to 30 mV, and the ``noise`` deck found no trip point at 0.2 V.
The fast pfet gives the pair its lowest Vsg while the slow nfet gives the
mirror diode its highest Vgs, so this crossing binds and slow and cold does
not.

Headroom is bought on both sides of the rule
``V_diode <= 0.2 V + Vsg_pair - Vdsat - 50 mV``:

- the pair is 20/1 in place of 16/0.5, which raises Vsg
- the mirror is 12/0.35 in weak inversion in place of 2/0.35, which lowers
  its Vgs by about 80 mV

The margin at fs, 70 C, 1.62 V is now 60 mV, after the 22 mV that the
mirror's source resistors take. ``preamp_headroom`` and
``preamp_headroom_hot_low_supply`` hold it at 50 mV.

Noise margin over the corners
-----------------------------

The noise row had no margin (0.596 mV at ff_70c_1v98) and missed at 70 C
and 1.62 V. The mirror gave 68% of the noise power. Attempts, each run on a
copy of the ``noise`` deck with the sizes named:

- The sizing from the feasibility sweep of the design review ("Review of the
  first circuit"), pair 12/1.2 and mirror 6/0.35 with 17 kOhm in each
  source, with an ideal 3.35 uA tail read 0.596 mV at fs_70c_1v62 and
  0.578 mV at ff_70c_1v98. The pair and the mirror each gave a third of the
  noise power and the resistors a fifth, so the 10% margin at ff was out of
  reach at that current.
- A mirror of 24/0.5 with 48 kOhm in each source (ideal 3.5 uA tail) kept
  64 mV of headroom at fs but read 0.82 mV there. Its wide gates put the
  mirror pole under 100 MHz, the preamp's gain fell towards 100 MHz, and the
  gain stage gave 49% of the noise power.
- A pair of 20/1.2 with 16.4 kOhm met the rows (0.549 mV at fs, 0.522 mV at
  ff), but the conversion interval at 10 nA grew to 3.63 us at tt_27c_1v80,
  which puts the node at 92 fF against the 84 fF that the dark interval
  allows in the 24-bit counter. A pair of 20/1 with 11.7 kOhm gives the same
  noise with 11 fF less gate capacitance.

The comparator as built:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current
   * - preamp tail
     - pfet_01v8 3/2, 22 copies
     - 3.67 uA (3.61 to 3.75 uA)
   * - pair
     - pfet_01v8_lvt 20/1, 4 fingers each
     - 1.85 uA each
   * - mirror
     - nfet_01v8_lvt 12/0.35, 4 fingers each
     - 1.85 uA each
   * - mirror source resistors
     - res_high_po 0.35 x 10.26 um (11.7 kOhm) each
     -
   * - bias input and cascode
     - nfet_01v8 2/2 and nfet_01v8_lvt 2/0.5, 6 copies each
     - 1 uA
   * - vbp leg
     - one unit of each, pfet_01v8 3/2 diode
     - 0.167 uA
   * - gain-stage load
     - pfet_01v8 3/2, 2 copies
     - 0.33 uA

The power for the larger tail comes from the vbp leg, which drops from 0.33
to 0.167 uA. ``power`` reads 9.53 uW at tt_27c_1v80, so the row is met with
5% to spare, not the 10% of the budget. A tail of 21 units saves about
0.3 uW, but a copy of the ``noise`` deck then reads 0.536 mV at
ff_70c_1v98, which leaves no margin there.

``noise`` (input_mv_rms in mV, at 0.6 V and 0.2 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Corner's own supply and temperature
     - 70 C, 1.62 V
   * - tt_27c_1v80
     - 0.464, 0.449
     - 0.528, 0.512
   * - ss_0c_1v62
     - 0.426, 0.411
     - 0.521, 0.507
   * - ff_70c_1v98
     - 0.523, 0.509
     - 0.536, 0.521
   * - fs_70c_1v62
     - 0.539, 0.549
     - 0.539, 0.549

Noise breakdown
---------------

The worst case is fs_70c_1v62 at the 0.2 V trip, 0.549 mV in ``signoff sim
signoff/nestic.toml noise --corner fs_70c_1v62``. We reran that run's deck
with ngspice's per-device noise output (``noise ... 1``) and integrated each
device's input-referred density from 10 kHz to 100 MHz. Shares of the noise
power:

.. list-table::
   :header-rows: 1

   * - Part
     - Share
   * - mirror devices (output side 22.4%, diode 12.8%)
     - 35.2%
   * - pair (pd side 16.0%, reference side 11.9%)
     - 27.8%
   * - mirror source resistors
     - 17.1%
   * - gain stage (common source 11.2%, load 4.7%)
     - 16.2%
   * - preamp tail
     - 2.4%
   * - reference line (5 kOhm)
     - 1.2%
   * - bias
     - 0.1%

The density is 52 nV/rtHz at 1 MHz and 61 nV/rtHz at 100 MHz, where the
gain stage and the mirror's output side rise above the mirror pole. The
diode side gives less than the output side, most of all above the mirror
pole. Mirror and resistors still give half of the power, and more
degeneration needs headroom that fs does not have.

Node capacitance
----------------

The larger pair adds about 20 fF to ``pd``, because the pd-side device is
mostly off between the trips and its gate then sees the n-well. With the
3.4 um plate ``conversion`` read 3.49 us at 10 nA at tt_27c_1v80 and 3.75 us
at ss_0c_1v62, which is 88 and 95 fF. On a copy of the channel with a
2 x 2 um plate the same benches give 70, 74, 67 and 70 fF at tt, ss, ff and
fs, and ``kickback`` reads at most 2.4 mV at the reference switch. The dark
interval at 74 fF is 297 ms, inside the counter's 335 ms.

Bias ratio across corners
-------------------------

The vbp leg took one 2/2 finger against a three-finger 6/2 input device.
The kit's models do not scale a multi-finger device exactly with nf: at the
same bias the ratio ran from 0.318 at fs to 0.343 at ff, and the tail moved
from 3.0 to 3.31 uA. Every mirror in the bias now uses whole copies of one
unit (nfet 2/2, lvt cascode 2/0.5, pfet 3/2), and the tail holds 3.61 to
3.75 uA over the corners and both trips. The copies of a unit share one
mismatch draw, which does not matter for a bias ratio.

Bias loop
---------

The cascode gate comes from a local loop (the uncascoded device on the
input gate, its pfet diode and the cascode-gate diode). ``bias_step`` steps
the bench current by 10% up and back through the bench's 100 MOhm and
0.5 pF. The tail follows with no overshoot at any corner and settles to
within 1% in 574 to 676 ns, set by the vbp node's time constant of about
0.3 us.

Bias cascodes in triode
-----------------------

With nfet_01v8 cascodes the 0.5/20 cascode-gate diode set vcas to 0.67 V,
which left the mirror devices at Vds of 37 mV and 67 mV. The 1:3 leg then
gave 0.47 uA in place of 0.33 uA, the tail ran at 4.4 uA and ``power`` read
11.8 uW at tt.

Fix: the cascodes are nfet_01v8_lvt, so the same vcas leaves both mirror
devices at about 0.15 V. The tail is 3.18 uA and ``power`` reads 8.99 uW at
tt.

Gain stage offset
-----------------

A common-source nfet sized to the mirror ratio at L 0.15 gave trip offsets
of -5 to -24 mV, because it runs at 0.9 V drain-source against 0.5 V for the
mirror and its gain at ff was only about 9. L 0.25 keeps the offset within
10 mV at every corner and gives sharper edges.

Bias model bin
--------------

A 0.42/20 cascode-gate diode has no valid model bin at ss_0c_1v62. It is
0.5/20.

Start-up
--------

Saving the tail device's drain current (``@m...[id]``) during the power-up
transient stopped ngspice with "Timestep too small" at every corner. The
bench now feeds the preamp through a 0 V source of its own, so the tail
current is the preamp's supply current, and no probe sits inside a leaf.

The first bench ramped the supply over 10 us against a 10 us limit. The
0.5 pF across the bias source adds C dV/dt, about 9% of the bias current,
for the whole ramp, so ``startup`` read 10.06 us at ff_70c_1v98 and
measured the ramp rather than the bias. The supply now ramps in 1 us with
``rst`` high and ``settle_us`` runs from the start of the ramp. It reads
2.30 to 2.94 us over the corners. The deck also prints:

- ``settle_slow_ramp_us``, the same after a 10 us ramp: 7.98 to 10.08 us,
  still set by the ramp
- ``settle_zero_state_us``, from the state with every bias device off and
  the supply already up: 1.53 to 2.59 us

The zero-current start uses ``uic`` with ``.ic`` on the bias nodes, because
ngspice finds the normal operating point from a ``.nodeset`` and so never
starts from that state. The ``.ic`` values follow the supply's starting
level, which keeps them consistent with the all-zero start of the ramp runs.

Sequencer blanking
------------------

Blanking counted at the synchronised comparator output let a glitch inside
the four clocks after ``sel`` rose reach the state machine, because those
samples arrive two clocks late. The four clocks are now counted at the
comparator from the clock where ``sel`` rises, so the state machine ignores
``comp_sync`` for six clocks. The shortest interval it can measure is seven
clocks (140 ns).

Bench faults
------------

- The linearity deck called ``reset`` before ``alterparam``, so each run
  used the previous run's current and the first try read a deviation of
  150%. ``alterparam`` now comes first.
- The trip-point measure of the mismatch bench looked for the crossing of
  ``pd`` and ``vsel`` before the comparator edge. A sample whose comparator
  trips before ``pd`` reaches the reference gave no figure. The reference
  level is now read 100 ns ahead of the edge, and the delay may be negative.
