NESTIC pixel channel
====================

NESTIC is a time-domain pixel channel for high-dynamic-range image sensors,
on SKY130 at 1.8 V. The photodiode node ``pd`` is reset towards the supply
and then discharges under its photocurrent past two references in turn,
0.6 V and 0.2 V, through one comparator. A synchronous sequencer counts the
50 MHz clock between the two trips. The reset level, its kTC noise and the
comparator offset appear in both trip times, so they cancel in the interval

``T = Q(0.6 V -> 0.2 V) / (I_ph + I_dark + I_leak)``

where ``Q`` is the charge that the node gives up between the trips, about
30 fC on the node of 74 to 79 fF. ``T`` is about 3 us at 10 nA and 30 us at
1 nA.

One channel contains the analog front end (reset switch, node capacitor,
reference selector, two-stage comparator and its bias, and the filter that
holds the input pair's own n-well), drawn in Magic, and the sequencer with
its 24-bit counter in SystemVerilog. Pixels of a row are
meant to share one reference pair and a counter bus.

Pins
----

Analog channel (``channel``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - analog supply, 1.62 to 1.98 V
   * - ``pd``
     - analog
     - photodiode node
   * - ``rst``
     - input
     - reset, high charges ``pd`` through the reset switch (row driver) and
       ties the input pair's well to ``vdd``
   * - ``sel``
     - input
     - reference select, low picks ``vref1``, high picks ``vref2``
   * - ``vref1``, ``vref2``
     - analog input
     - references, 0.6 V and 0.2 V, shared by a row
   * - ``ibias``
     - analog input
     - bias current, 1 uA drawn from ``vdd`` by the channel
   * - ``comp``
     - output
     - comparator, high while ``pd`` is above the selected reference

Sequencer (``sequencer``, ``rtl/sequencer.sv``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - input
     - 50 MHz clock
   * - ``rst``
     - input
     - asynchronous, active high, released through a two-flop synchroniser
   * - ``comp``
     - input
     - comparator output, through a two-flop synchroniser
   * - ``sel``
     - output
     - reference select to the channel
   * - ``done``
     - output
     - interval measured, held until the next ``rst``
   * - ``early``
     - output
     - ``comp`` was low before the sequencer armed
   * - ``stuck``
     - output
     - ``comp`` did not return high after the reference switch
   * - ``count[23:0]``
     - output
     - clocks from the first trip to the second, saturating at all ones

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply ``vdd``
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - ``vref1``, through 5 kOhm with 1 pF on the line
     -
     - 0.6
     -
     - V
   * - ``vref2``, through 5 kOhm with 1 pF on the line
     -
     - 0.2
     -
     - V
   * - ``ibias``
     -
     - 1
     -
     - uA
   * - Clock, 200 ps edges through 100 Ohm
     -
     - 50
     -
     - MHz
   * - Photodiode capacitance (bench model)
     -
     - 30
     -
     - fF
   * - Dark current (bench model)
     -
     - 100
     -
     - fA
   * - Photocurrent, specified range
     - 1
     -
     - 10
     - nA

The corners are tt_27c_1v80, ss_0c_1v62 (resistors and capacitors high),
ff_70c_1v98 (resistors and capacitors low) and fs_70c_1v62, where the
pair's headroom at the 0.2 V trip is least.

Conversion sequence
-------------------

.. code-block:: text

   rst    ‾‾‾‾‾\____________________________________________________________
   pd     ‾‾‾‾‾‾‾‾‾‾‾‾\                       reset level 0.88 to 1.34 V
                       ‾‾‾‾\__ 0.6 V
                              ‾‾‾‾‾‾‾‾‾‾\
                                          ‾‾‾‾‾\__ 0.2 V
   comp   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________
   sel    _____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   count  0 ...... 0 ......... 1 2 3 ............ N N N N N N N N N N N N N
   done   _________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                       |<-------------- T -------->|

- While ``rst`` is high (2 us in the benches) the node is charged, ``sel``
  is low and the counter is clear. The sequencer arms once it has seen the
  synchronised ``comp`` high for two clocks.
- The first synchronised trip starts the counter and raises ``sel``, which
  moves the comparator to 0.2 V. ``comp`` returns high within about 1 ns,
  since ``pd`` is then 0.4 V above the new reference.
- The comparator is blanked for four clocks from the rise of ``sel``, then
  the sequencer waits for a high ``comp`` before it accepts the second trip.
- The second synchronised trip stops the counter and raises ``done``. The
  count holds until the next ``rst`` and saturates at all ones
  (16,777,215 clocks, 335.5 ms).

Both trips pass the same synchroniser, so its latency cancels and the count
lies within one clock of the crossing-time interval. The shortest interval
that can be measured is eight clocks (160 ns).

Two flags mark conversions that must be discarded:

- ``early`` is set by a trip before arming, and nothing is counted.
- ``stuck`` is set 280 ns after ``sel`` rises if ``comp`` has not been seen
  high, and the count then holds 14. A photocurrent above about 190 nA
  crosses both references within 150 ns and also sets ``stuck``, so the flag
  means a comparator fault or light over the range.

.. image:: conversion.png
   :alt: One conversion at 10 nA on the extracted channel

One conversion at 10 nA at tt_27c_1v80 on the extracted channel, made by
``make plot``.

Performance
-----------

The table below is generated from the values of one ``signoff run`` (named
at its head) by ``scripts/datasheet_table.tcl`` through
``make datasheet-table``. Every row of the specification holds at every
corner unless stated, and intervals come from the comparator's crossing
times, not from counts. The
column "From" says what each figure is simulated on, as the generator reads
it from the ``cells.spice`` in each run folder of the row's bench: the
extracted channel (Magic's extraction of the drawn channel), extracted
leaves (the start-up, bias-step and headroom benches place the comparator's
leaves and the bias on their own), the real-number model with parameters from
block runs of the extracted channel at the same corner, the RTL in Icarus
Verilog, or the stock OpenROAD flow. The kit's buffer cells at the logic
crossings are its own SPICE in every bench and are not named. Noise figures
are estimates from ``.noise``, because ngspice has no periodic noise
analysis. Each corner's figure is the worst of its runs. A row met with
under 10% to spare is called thin.

.. include:: datasheet_rows.rst

The status is the one ``signoff`` prints. It calls every row of this
configuration "on the schematic", because the kit's buffer cells have no
layout, even where every cell of the design in the bench is extracted. The
column "From" gives what was simulated.

The spread rows use the combined device models that ``signoff`` loads,
whose MIM mismatch term is 0.24% of the 2 x 2 um plate. The stock model of
the kit gives 1.4% of the plate, about 0.17% of the node. As an estimate
that is not simulated, the root sum of squares of that term and the worst
simulated spread is still inside the 0.5% goal. These models vary only the
threshold of a MOS device, with no gate-area or oxide term, so the pair's
gate capacitance, about half of the node, is the same in every sample and
its mismatch is not in the spread.

Transfer and spread
-------------------

.. image:: transfer.png
   :alt: Interval against photocurrent from dark to 10 nA, on the model

.. image:: spread.png
   :alt: Thousand-pixel spread of the two-reference and single-reference intervals

Both plots are from the model at tt_27c_1v80, made by
``make model-records`` on 2026-12-21 at commit 0840558, whose figures at
every corner are in ``doc/model_records.rst``. They are of the channel
before its input pair got a well of its own and were not run again; the
model does not yet carry that well. The transfer converts once
at each photocurrent from dark to 10 nA. Interval times photocurrent stays
within 0.4% from 1 nA to 10 nA at every corner, with one conversion's
comparator noise in each point, and within 1% down to 10 pA. Below that the
dark floor takes over, and at 100 fA, equal to the dark current, the
product is half its bright value.

The spread draws a thousand pixels at 10 nA from the sigmas of ten mismatch
samples of the block runs (fixed charge, trip offset, the difference of the
two trip offsets and the reset level), with fixed seeds in Icarus Verilog.

.. list-table::
   :header-rows: 1

   * - Thousand-pixel spread at 10 nA, model
     - tt_27c_1v80
     - ss_0c_1v62
     - ff_70c_1v98
     - fs_70c_1v62
   * - Two references, fixed pattern
     - 0.056%
     - 0.063%
     - 0.061%
     - 0.32%
   * - Two references, one frame with comparator noise
     - 0.17%
     - 0.16%
     - 0.20%
     - 0.38%
   * - Single reference, fixed pattern
     - 1.06%
     - 1.78%
     - 0.75%
     - 1.63%

The fixed-pattern figures agreed with the 30-sample transistor spread of
that channel (0.08% to 0.27%); the table above gives 0.07% to 0.38% for
the channel as it is now. The single-reference spread shows what the
second reference removes.

Comparator noise
----------------

.. image:: noise_density.png
   :alt: Input-referred noise density at both trip points

The input-referred noise density at both trip points, at tt_27c_1v80 on the
extracted channel, made by ``make noise-plot`` on 2026-12-21 at commit
0840558, before the pair's well change, and not run again. It is a
``.noise`` estimate. The density is about 44 nV/sqrt(Hz)
and white from 300 kHz to 50 MHz.

The ``noise`` row refers the comparator's noise to ``pd``, with the
``.noise`` source on ``pd`` alone, because the signal enters there while the
reference enters through its 5 kOhm line with 1 pF. The same deck also
refers the noise differentially, with half the source on each input and the
reference half placed after the line, so that it sees the comparator alone.
That figure reads about 8% higher. Our own row ``noise_differential`` holds
it to the same 0.6 mV, and it misses at fs_70c_1v62.

.. list-table::
   :header-rows: 1

   * - Noise, mV rms, 10 kHz to 100 MHz
     - tt_27c_1v80
     - ss_0c_1v62
     - ff_70c_1v98
     - fs_70c_1v62
   * - Referred to ``pd``, trip at 0.6 V
     - 0.471
     - 0.442
     - 0.530
     - 0.560
   * - Referred to ``pd``, trip at 0.2 V
     - 0.452
     - 0.416
     - 0.514
     - 0.574
   * - Differential, trip at 0.6 V
     - 0.511
     - 0.477
     - 0.576
     - 0.602
   * - Differential, trip at 0.2 V
     - 0.492
     - 0.453
     - 0.558
     - 0.616

These figures are from the extracted channel, in the run of
``signoff run signoff/nestic.toml`` by ``.ci/run`` on a clean clone of
1f2066e on 2026-12-21. The noise runs set gmin to 1e-18, so that the input pair's
well sits on its pA hold at ``vdd`` in the operating point.

Start-up
--------

The bias sets its cascode gate in a local loop, so its start is shown from
two states. The ``startup`` row ramps the supply from 0 V in 1 us with
``rst`` high. Our own row ``startup_zero_state`` starts with the supply
already up and every bias device off. Each holds the time for the preamp
tail current to settle within 10% of its 3.67 uA to 10 us. A tail still
outside that band at the end of a run reads the run's length (20 us), which
fails both rows.

.. list-table::
   :header-rows: 1

   * - Settling of the tail current, us
     - tt_27c_1v80
     - ss_0c_1v62
     - ff_70c_1v98
     - fs_70c_1v62
   * - Supply ramped from 0 V in 1 us
     - 2.87
     - 3.24
     - 2.54
     - 2.87
   * - Supply up, bias from the zero-current state
     - 2.47
     - 2.99
     - 1.89
     - 2.31
   * - Supply ramped from 0 V in 10 us, from the start of the ramp
     - 10.06
     - 8.07
     - 10.12
     - 10.04

The bench places the extracted bias, node capacitor, preamp and gain stage
on their own.
The figures are from the same run as the noise figures above. With the slow
ramp the tail follows the supply and settles as the ramp ends.

Supply ripple
-------------

The input pair's n-well is its own node, ``nw``. While ``rst`` is high a
precharge switch ties it to ``vdd``. Between resets it sits on 1.9 pF and is
held at ``vdd`` by a 4 to 14 pA copy of the hold bias's diode, so the
ripple on ``vdd`` reaches it through a low-pass near 20 to 100 Hz. With the
well on ``vdd``, as before, ``pd`` took 43% of the ripple at every frequency.
The project's row ``pd_supply_coupling`` takes the ripple on ``pd`` over the
ripple on ``vdd`` with ``pd`` held between the references and ``sel`` high,
from an ``.ac`` run of the extracted channel:

.. list-table::
   :header-rows: 1

   * - Ripple on ``pd`` over ripple on ``vdd``
     - tt_27c_1v80
     - ss_0c_1v62
     - ff_70c_1v98
     - fs_70c_1v62
   * - 100 kHz
     - 1.34%
     - 1.27%
     - 1.46%
     - 1.52%
   * - 1 MHz
     - 3.76%
     - 3.42%
     - 4.34%
     - 4.82%
   * - 10 MHz
     - 2.77%
     - 2.72%
     - 2.97%
     - 3.35%
   * - Largest from 10 kHz to 100 MHz, near 100 MHz
     - 10.6%
     - 10.0%
     - 11.7%
     - 12.6%

The row's limit is 5%, so it stands on ``signoff/pending``. Near 100 MHz
the tail follows ``vdd`` through its junctions and the tail array's wiring,
and the ``pd``-side device's overlap carries it to ``pd``. Around 1 MHz the
bench's 0.5 pF across the bias source modulates the ``vbp`` leg. The
figures are from the same run as the table above. Within a conversion the
well follows ``pd`` and the tail down through the pair, and sits 31 to
47 mV below ``vdd`` at the second trip at 10 nA. The headroom rows hold it
50 mV low.

Power and area
--------------

The analog channel draws 9.62 uW from ``vdd`` at tt_27c_1v80 over a
conversion at 10 nA, the 1 uA bias current included and the sequencer
excluded. The preamp tail takes 3.67 uA, the gain stage 0.33 uA, and the
bias its 1 uA input, a 0.17 uA leg through the ``vbp`` diode and about
4 nA through the hold bias.

.. image:: channel_layout.png
   :alt: The drawn analog channel

The analog channel is 63.5 x 56.2 um (3571 um2), made by ``make layout``
from the Magic Tcl scripts in ``layout/``. The sequencer and counter place
and route in the stock OpenROAD flow for sky130hd as 227 cells with
2,313 um2 of cell area in a core of 4,414 um2, in the ``flow`` bench of the
signoff run at commit 0840558 (``make flow`` runs it alone).

Model
-----

``model/`` holds the channel as a real-number SystemVerilog model that runs
in Icarus Verilog around the same sequencer RTL. Its node charge is

``Q = Q_fixed(pd) + q_in(pd - vsel) + C_pd * pd``,
``dQ/dt = -(I_ph + I_dark + I_leak(pd))``

so the charge that the pair releases at the reference switch is taken back
as ``pd`` nears the new reference. The comparator trips when ``pd - vsel``
falls through ``V_os - a * sqrt(s) + sigma_n * z``, where ``s`` is the node's
slope, ``a`` folds the comparator's delay into an apparent trip voltage and
``z`` is a seeded normal draw for each trip. ``comp`` returns high
``t_rec`` after the switch.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``model/channel_model.sv``
     - node, reference selector and comparator
   * - ``model/pixel_model.sv``
     - the channel model with the sequencer and counter
   * - ``model/model_tb.sv``
     - conversions from a run list, printed as records
   * - ``model/characterise.tcl``
     - block runs of the extracted channel that write the parameters

The parameters are written to the run folder at each corner and never
committed. The file holds one entry a line:

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``fixed_charge V Q``
     - the channel's node charge against ``pd``, less the pair's input charge
   * - ``input_charge X Q``
     - the pair's input charge against ``pd - vsel``
   * - ``leakage V I``
     - current that leaves ``pd`` with ``rst`` low, the reset switch's
       diffusion leakage included
   * - ``reset_level I V``
     - the level from which ``pd`` discharges, against photocurrent
   * - ``trip_offset_N``, ``trip_lag_N``
     - ``V_os`` and ``a`` at reference N, from ramps at the 1 nA and 10 nA
       slopes
   * - ``recovery_delay``
     - ``t_rec``
   * - ``noise_N``
     - ``sigma_n`` at reference N, the ``.noise`` figure
   * - ``sigma_*``
     - mismatch sigmas, written only by the spread record

To run the model at one corner, use ``make model CORNER=tt_27c_1v80``. It
characterises the extracted channel, runs the model and a transistor
conversion at 1 nA, and prints the comparison. ``model_tb`` takes
``+runs=FILE`` (lines of ``pixels conversions photocurrent``),
``+parameters=FILE``, ``+noise_seed=N`` and ``+mismatch_seed=N``. Icarus
and Verilator draw different random streams from one seed, so figures that
depend on the draws are for Icarus Verilog.

Logic
-----

The sequencer has a self-checking testbench around the model
(``benches/logic_bench.sv``), which covers a sweep of photocurrents with
counts checked against the model's crossing interval, a trip before arming,
``rst`` in the middle of a conversion, a comparator stuck low after the
switch and a cold pixel whose interval overflows the counter. It runs the
model on round design values (a reset level of 0.65 V, for instance), not on
parameters characterised at a corner, so its figure checks the logic and not
the channel's timing. The reset test (``benches/logic_reset.sv``) starts
every input unknown and counts the outputs still unknown after reset in
Icarus. The flow (``flow/``) runs the stock OpenROAD flow at the kit's slow
(1.60 V, 100 C) and fast (1.95 V, -40 C) libraries with a 5% derate.
``comp`` and ``rst`` enter through synchronisers and are held to 2 ns into
their first flop. The slow setup slack is that bound; between registers the
slack is about 8.5 ns.

Dynamic range
-------------

The dynamic range is the model's dark interval over its interval at 10 nA,
which is 10 nA over the node's dark floor (the bench's 100 fA dark current
and the node's leakage). The specification's stretch of 100 dB from 100 fA
to 10 nA leaves nothing for leakage or for the comparator's delay at 10 nA.
At tt_27c_1v80 and ss_0c_1v62 the range is 99.94 and 99.99 dB. At 70 C the
reset switch's ``pd`` diffusion leaks 71 fA to the substrate, so the floor
is 171 fA and the range is 95.3 dB. A pixel whose dark floor is below
88 fA takes longer than the counter's full scale, which the sequencer
reports as all ones with ``done`` set.

Open items
----------

Every row and part of the specification is built and met.
``signoff/pending`` lists two rows of our own. ``noise_differential``
misses at fs_70c_1v62 (0.602 and 0.616 mV against 0.6 mV) and meets at the
other corners; closing it needs about 5% more preamp tail current, which
the power row cannot give. ``pd_supply_coupling`` misses at every corner
near 100 MHz (10.0 to 12.6% against 5%), as the section on supply ripple
says. More points are written down plainly:

- The dynamic-range stretch row is missed at every corner (95.33 to
  99.99 dB against 100 dB), for the reason above. It gates nothing.
- Rows met with under 10% to spare are marked thin in the table above:
  the comparator noise at fs_70c_1v62 and at 70 C and 1.62 V (4%), the
  power (4%), the pair's headroom at fs_70c_1v62 with the well 50 mV low
  (8%) and the dark pixel's interval at ss_0c_1v62 (8%).
- The preamp tail current spreads by 6.0 to 7.3% over the mismatch
  samples, most of it from the bias's single output unit and the single
  ``vbp`` diode unit. It is printed with no limit; the noise rows are
  judged at the nominal tail current.
- The model does not carry the input pair's well, which sags through the
  pair during a conversion and recovers over milliseconds. Its agreement at
  1 nA is 0.11 to 0.29%, and the transfer and spread records above are of
  the channel before the change.
- The words "on the schematic" that ``signoff`` gives every row of this
  configuration are not a failing item. A run's ``report.json`` holds only a
  note that the kit's buffer cell is simulated from its SPICE netlist. A
  pending row under which nothing fails must be removed, so no row stands
  for the label, and the column "From" says what each bench simulated.
