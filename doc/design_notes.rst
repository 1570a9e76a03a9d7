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
interval at 74 fF is 297 ms, inside the counter's 335 ms. On the extracted
channel the node is larger, 74 fF at tt_27c_1v80 and 79 fF at ss_0c_1v62
from the 10 nA intervals of the CI run, so the dark interval reaches 312 ms,
7% inside the counter's range. The counter overflows only above 84 fF.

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
``comp_sync`` for six clocks.

Stuck comparator
----------------

A comparator still low after the reference switch was read as the second
trip once blanking ended, which gave ``done`` with a count of about seven
and no flag. The sequencer now waits after blanking for a synchronised high
``comp`` before it accepts the second trip. If ``comp`` is not seen high
within eight clocks (samples up to 240 ns after ``sel`` rises), it sets
``stuck`` 280 ns after ``sel``, holds
the count at the 14 clocks from the first trip to the flag, and never
raises ``done``. The comparator is back high 0.5 to 1.3 ns after ``sel`` at
every corner in ``conversion``, so the bound has a wide margin. The
shortest interval the sequencer can measure is now eight clocks (160 ns).
Icarus 13 rejects ``inside`` expressions, so the state machine compares its
states one by one.

Bench faults
------------

- The linearity deck called ``reset`` before ``alterparam``, so each run
  used the previous run's current and the first try read a deviation of
  150%. ``alterparam`` now comes first.
- The trip-point measure of the mismatch bench looked for the crossing of
  ``pd`` and ``vsel`` before the comparator edge. A sample whose comparator
  trips before ``pd`` reaches the reference gave no figure. The reference
  level is now read 100 ns ahead of the edge, and the delay may be negative.
- The reset-rejection post script printed ``early`` as a literal 0, which the
  review table then cited as a result. ``early`` and ``stuck`` are now read
  from each run's raw file.
- The blanking test put its glitch inside the first trip's low pulse, so the
  edge reader passed with its blanking removed. The glitch now comes 10 ns
  after ``comp`` is high again, and the test fails on a copy of the reader
  without blanking.
- ngspice's default gmin of 1e-12 S a junction read 200 fA of false leakage
  through the off reset switch at 0.2 V at every corner. The leaf bench sets
  ``gmin=1e-18`` and reads 70 fA at 70 C.
- A first bias leaf bench ramped the supply from 0 V and stopped with
  "Timestep too small" at ss_0c_1v62 on the extracted bias, because ``ibias``
  sat at 77 V from the 1 uA source and its 100 MOhm shunt at t = 0. The leaf
  bench reads an operating point, and start-up stays with ``startup``.
- Benches that probed devices inside the preamp by name (``@m.xdut.xm2...``)
  failed once the preamp was extracted, because extracted devices are
  renumbered. ``preamp_dc`` now reads Vdsat from a copy of the pd-side pair
  device held at the voltages of the labelled nets ``tail`` and ``dn``.

Layout
------

- Magic reads bare numbers given to ``box values`` in lambda (0.01 um) but
  reports positions in internal units (0.005 um). A probe box built from
  reported numbers came out twice too large and picked up a neighbour's
  contacts. Reported numbers now carry an ``i`` suffix and our own ``um``.
- After ``move`` Magic still reported an instance's old position, so every
  device is placed once at its final spot.
- Guard rings of different heights that touch overlapped their contact
  arrays. Touching rings have no side contacts and tap on top and bottom
  only, and a device stacked on another sits on its ring line with no bottom
  contacts.
- In ``ref_select`` two metal1 gate lines shorted ``sel`` to ``sel_b``
  through overlapping stubs, which LVS caught. Three gate lines, ``sel``
  between two ``sel_b`` lines, mend it.
- Full-length metal1 on the preamp's contact columns coupled ``dn`` and
  ``out`` to their neighbours: ``out`` carried 8.1 fF and ``dn`` 10.4 fF, and
  the channel's noise at fs_70c_1v62 and 0.2 V read 0.595 mV. With one
  contact and via under each bar the loads are 4.7 and 7.3 fF and the noise
  0.575 mV.
- A two-row preamp tail made the cell 26 um wide and ``out``'s wire 19.5 um
  long. Four rows of six fingers, with two dummies tied to ``tail``, bring it
  to 15.4 um.
- An unconnected mirror gate pad is under metal1's minimum area, so the
  mirror pieces have top pads only.
- The bias mirror's shared diffusion could not hold the order dummy, three
  inputs, output, three inputs, dummy, because the output's drain would abut
  an input unit. Each unit sits on its own diffusion with its source on the
  left.
- The short inverter pfet between two taller neighbours left a 1.05 um
  n-well notch against the 1.27 um rule. One n-well covers the whole pfet
  row of the gain stage.
- A leftover estimated wire load in a drawn leaf's schematic failed LVS as
  an element that cannot be drawn. Drawn leaves carry no wire loads.

- The xschem leaf netlists are top-level netlists (a commented
  ``**.subckt`` and an ``.end``), so a deck that included the channel's
  SPICE put the leaf devices at its top level wherever the leaves were not
  listed cells, and ngspice stopped with "device already exists". The
  channel decks now leave the channel and its leaves to the configuration.
- The node capacitor's metal3 must keep 1.34 um from unrelated metal3, so
  the height of the ``pd`` via stack above the capacitor sets where the
  capacitor sits in the channel.
- Metal3 pads at the via2 and via3 stacks were under the 0.24 um2 minimum
  area. The pads are 0.8 x 0.34 um.
- Via pads wider than a 0.26 um metal2 line left 0.13 um notches. Those
  lines are drawn as tall as their pads.
- With the channel drawn, the swapped comparator inputs no longer fail
  ``conversion_typical``, because the benches simulate the channel's
  extraction and a slip in its netlist does not reach it. The slip is now
  planted in the channel's own configuration, where LVS catches it.

Coupling onto the photodiode node
---------------------------------

The drawn channel couples 0.42 fF from ``vsel`` onto ``pd``, almost all of
it inside the preamp between the interdigitated ``inp`` and ``inn`` gate
straps. When ``vsel`` falls by 0.4 V at the reference switch this moves the
70 fF node by about 2 mV, so ``switch_mv`` reads 3.6 to 4.4 mV on the
extracted channel against 1.8 mV on the schematic. ``comp`` has no
coupling line to ``pd`` in the extraction, ``rst`` has 0.09 fF and the
preamp output 0.07 fF. The ``pd`` route is 4.5 um of metal1 with a vss
line on each side.

Real-number model
-----------------

- The model's node counted the whole time since its last update as
  discharge when ``rst`` fell, although that time was spent in reset. With
  updates up to 10 us apart, ``pd`` started below its reset level by
  ``I_ph * t / C``. The logic bench found it: at 10 nA the first trip came
  at the release of ``rst`` and the count read 69 in place of about 150, and
  at 20 nA the sequencer set ``stuck``. In the model bench only the first
  trip time was affected (about 2 us early at 1 nA). The node now keeps the
  value of ``rst`` over the interval and holds the reset level through it.
- Icarus Verilog 13 compiled a ``case`` on a ``string`` but failed every
  comparison at run time (``%cmp/u operand width mismatch``). The parameter
  reader compares keys with ``==`` in an ``if`` chain.
- Icarus takes only inputs in a function, so one seeded draw function with
  an ``inout`` seed does not compile. The noise and mismatch streams each
  have their own function.
- The input charge of the pair was first taken with ``vsel`` ramped down,
  so that ``pd - vsel`` rose through the trip. The comparator's kick at the
  trip depends on direction, and it left a bump of about 3 fF in the fixed
  node charge at both references. The ramp now runs so that ``pd - vsel``
  falls through the trip, as in a conversion, which halved the mismatch
  between the two estimates of the fixed charge (0.072 to 0.040 fC at
  tt_27c_1v80).
- An ``.option seed=K`` after the header that ``signoff`` supplies is
  ignored, since ngspice keeps the first seed ("Multiple 'option seed'
  found"), so three mismatch seeds gave one trip offset. The mismatch runs
  write a copy of the header with its seed replaced.
- Leakage operating points read picoamperes with ngspice's default gmin.
  The leakage runs set gmin to 1e-18, and the result (0.65 fA at 27 C,
  71 fA at 70 C) is the same at abstol 1e-12 and 1e-18.
- A Tcl read pipe cannot also redirect its standard output to a file, so the
  background transistor run writes its log with ``ngspice -o``.

Sequencer flow
--------------

- The flow took ABC's clock target from the SDC's text, which names the
  period through a Tcl variable, and handed ABC the literal ``$period``.
  ``ABC_CLOCK_PERIOD_IN_PS`` is set in the design's configuration.
- The model first stepped its node straight to the predicted trip, with the
  slope taken at the start of the step. From the reset level the slope was
  lower than its average down to the trip, so one step overshot the trip by
  up to 12 mV and the trip was placed at the end of that step. The first
  trip at 10 nA came 90 ns late and the second 40 ns late, and the model's
  interval at 10 nA read 2.90 us against 2.96 us at 1 nA times ten
  (tt_27c_1v80, transfer record). Each step now covers half the predicted
  time, so the node approaches the trip geometrically, and the two agree to
  0.5%, within one conversion's comparator noise.

The pair's well and supply ripple
---------------------------------

With the pair's n-well on ``vdd``, ``pd`` took 42.8 to 43.3% of any ripple
on ``vdd`` at every frequency from 1 kHz to 100 MHz (``supply_coupling`` on
the extracted channel, four corners). Between the trips the ``pd``-side
device is nearly off and its gate sees the well through about 32 fF of
depletion capacitance. Tying the well to the tail instead would have put
the tail's 0.4 V step at the reference switch onto ``pd`` through the same
capacitance (DR-4), so the well is held on a capacitor of its own.

- The first hold was the precharge switch's own off current. A 0.42/0.15
  pfet at Vgs = 0 conducts 1.7 pA at tt_27c_1v80 but 0.6 nA at
  fs_70c_1v62, which put the filter's corner at 2 kHz there and let 8.5% of
  the ripple through at 10 kHz. At L 0.5 it conducts less than the pair's
  own junction leakage at 70 C (0.33 pA), and the well's operating point
  fell to 0.66 V at fs_70c_1v62 and 0.70 V at ff_70c_1v98. Off currents
  spread over three decades between corners, so no single device serves.
  The hold is now a copy of a diode at a known current (the hold bias).
- A hold copied straight from a 0.5 um diode ran eight times above its W/L
  ratio in the slow stack of 10 um devices. The diode's width was then set
  by simulation, 32/0.5 in eight fingers, for 4 to 14 pA over the corners;
  twice that width halves the current, to 2 pA at fs_70c_1v62.
- The kit's slow-corner models reject a 0.42/20 nfet (``Pclm`` not
  positive) and a 0.42/20 pfet, so the hold bias's leg is four 0.5/10
  nfets and the hold stack two 0.42/10 pfets.
- With the well on its hold, ngspice's default gmin of 1e-12 S across each
  junction draws about 4 pA from ``nw`` in an operating point, as much as
  the hold supplies at 70 C. ``noise`` read 1.56 mV at fs_70c_1v62 and
  0.2 V until the noise bench, the supply-coupling bench and the model's
  characterisation runs went to gmin 1e-18. Transient benches start in
  reset, where the precharge switch holds the well.
- The supply coupling read 4.8% at fs_70c_1v62 on the channel's schematic
  and 10.8 to 13.2% on its extraction, each at the top of the band. The
  well now passes 0.9 to 1.4% of the ripple at 10 kHz (``well_ripple``),
  and at 100 kHz ``pd`` takes 1.5 to 1.7%. Above 10 MHz the tail moves by
  up to 47% of the ripple through its junctions and 26 fF of tail-array
  wiring to ``vdd`` and ``vbp``, and the ``pd``-side device's overlap
  carries it to ``pd``. Between 0.3 and 3 MHz the bench's 0.5 pF across the
  bias source modulates the ``vbp`` leg, so ``vbp`` drifts 12% off ``vdd``
  and ``pd`` takes 3.8 to 5.2%. The row stands on ``signoff/pending``.

Drawing the well filter and its routes
--------------------------------------

- The first well filter placed the inverter's pfet beside the precharge
  switch rather than over its nfet, and the ``rst`` line between their
  gates ran through the switch and shorted ``rst`` to ``nw``.
- Guard rings carry no metal1 unless their side asks for vias (``viagb``,
  ``viagt``), so a metal1 rail painted over a ring does not contact it, and
  the first extraction left the nfets on an untied substrate.
- Rings of unequal height that overlap, not abut, give diffusion and
  contact spacing errors. The precharge switch's ring drops its bottom
  contacts where it meets the inverter's.
- In the channel the vdd hop to the hold bias first ran on metal2 across
  the ``vh`` line and shorted it to ``vdd``; it runs on metal3. The vss
  strap extended under the filter reached its inverter's drain and shorted
  ``rstb`` to ``vss``; it stops at the filter's rail.
- The metal3 landings of the ``rst`` via stacks were under the layer's
  minimum area; the ``pd`` stack keeps its own narrow landing, since a
  wider one comes within 1.34 um of the capacitor's plate.
- The hold bias first took ``vdd`` from the gain stage's rail, on metal3
  across the corridor between the gain stage and the bias's vss riser. The
  planted fault ``comp_beside_pd`` routes ``comp`` up that corridor to
  metal4, and in the full run at 928c0d3 its route shorted ``comp`` to
  that ``vdd``: the fault was reported caught only because the kickback
  runs printed no figure. ``vdd`` now comes down the right edge from the top
  strap on metal3, and the fault is caught by its figure again, 11.5 to
  13.7 mV at the four corners in the CI run of 1f2066e.

Moving the vbp diode into the preamp
------------------------------------

- With the diode gone from the bias, its branch pfet pair's n-well reached
  ``vdd`` only through the diode's ring. LVS reported an unmatched well net
  and ``leaf_bias`` read a leg of 0.001 to 0.04 nA. The branch pair now
  draws its whole ring with its own top contacts, and the leg reads 166.7
  to 168.2 nA.
- The larger tail array (five rows of seven fingers) put 9.9 fF between
  ``vbp`` and the tail, against 8.5 fF before, and the switch kickback rose
  by about 0.5 mV.
- The tail current spreads by 7.5% over the 30 mismatch samples at
  tt_27c_1v80 (``tail_current_spread``). The 22 tail units average their own
  mismatch to about 0.8%; the single diode unit adds about 3.9%, and the
  bias's single 2/2 output unit against its six input units most of the
  rest, about 6% (an estimate from the units' threshold sigma, not a
  separate run). This spread was there before and was not printed. Larger
  units for the leg and the diode would halve it and are left for the
  row's bias.

Noise referred differentially
-----------------------------

Referred differentially (half the source on each input, the reference half
after its line), the comparator's noise reads about 8% above the figure
referred to ``pd``: 0.603 and 0.614 mV at fs_70c_1v62 against 0.6 mV. The
noise goes about as the inverse square root of the tail current. A 23rd
tail unit would bring it to about 0.600 mV and the power to about 9.9 uW,
so the row cannot be met with margin inside the channel's 10 uW, and
``noise_differential`` stands on ``signoff/pending``. In the row the bias
current is shared by eight pixels, which frees about 1.6 uW a pixel.

Run length
----------

- Every channel transient ran to ``2 us + 1.1 C (1.3 V) / I``, 102 us at
  1 nA, while ``done`` rose near 73 us at tt_27c_1v80, 85 us at
  ff_70c_1v98 and 8.7 us at 10 nA. Each converting deck now stops when
  ``done_late``, a copy of ``done`` through 1 MOhm and 0.1 pF, passes
  0.5 V. Left out of a deck's ``.save`` list, ``done_late`` gave "no such
  node" at every time point and the run went on to ``tstop``. ngspice
  drops a stop condition once it is met, so each run of a deck sets its
  own. At tt_27c_1v80 the reset-rejection runs fell from 778 to 547 CPU
  seconds and linearity from 621 to 495, with the same figures.
- The model agreement read 0.027%, inside the 0.069% by which the mean of
  eight noisy model conversions moves between seeds (30 seeds,
  tt_27c_1v80). The agreement now uses one model conversion with its
  comparator noise off.

Benches on the new channel
--------------------------

- The mismatch bench saves the tail units' currents by their names in the
  extracted channel, and its post script fails unless the list matches the
  netlist as run. The first list was read from an extraction made before
  the second well capacitor was drawn, whose device numbers ran one lower,
  and all 120 samples of the first full run stopped with "RHS invalid".
  The list is now read from the ``cells.spice`` of a run of this
  configuration; any change to the channel's layout renumbers it.
- With gmin at 1e-18 the model's noise characterisation at fs_70c_1v62
  logged one "Dynamic gmin stepping failed" in its trip-point sweep, which
  true gmin stepping then completed. The log check failed the run on the
  word. It now passes that line when the next method completes within two
  lines, and still fails every other warning. gmin at 1e-15 failed outright
  there, with source stepping failing too.
