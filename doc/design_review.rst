Design review
=============

The channel plan was reviewed before any design work by reviewers who had
only the specification and the plan. Their findings DR-1 to DR-10 and the
cases C-1 to C-4 of a second reading of the plan are kept here with the fix
as built and the test or run that covers each one. The findings B-1 to B-3
of the review of the comparator budget change, R-1 to R-8 of the review
of the first circuit and L-1 and L-2 of the review of the corner and layout
changes follow, then D-1 to D-11 of the review of the drawn channel and
N-1 to N-5 of the review of the well change. Runs are named by the command that made them.
"CI run" means ``signoff run signoff/nestic.toml``, whole, as ``.ci/run``
started it on a clean clone at commit cbc3599 on 2026-12-20, with the channel
simulated as its Magic extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR-1
     - The lowered reset level never reached the reset gate, because ``rst``
       came through a buffer on the logic supply, so the rejection run
       tested nothing.
     - high
     - The reset gate is driven by a kit buffer (``sky130_fd_sc_hd__buf_2``)
       on its own supply ``vrow``. The rejection run lowers only ``vrow``,
       by 150 mV, and prints the drop of ``pd`` at the fall of ``rst``
       (``drop_mv``). The bench gives no figure when the drop is under
       100 mV.
     - ``reset_rejection`` at every corner and both currents in the CI run
       prints ``drop_mv`` (127 to 129 mV). Tcl tests ``drop-1`` (two equal
       levels fail), ``drop-3`` and ``drop-4`` in ``tests/measure.test``.
   * - DR-2
     - At ss_0c_1v62 the reset level with 10 nA flowing fell below
       ``vref1`` in the rejection run, so the sequencer never armed. A trip
       inside the arming window was lost.
     - high
     - The reset switch is nfet_01v8 0.42/4, which resets ``pd`` to 0.88 V
       at ss_0c_1v62 with 10 nA (rule 0.80 V). The sequencer arms on two
       synchronised high samples of ``comp`` taken while ``rst`` is high,
       and a trip before arming sets ``early``. Every bench gives no figure
       when ``early`` is set or a crossing is missing.
     - ``reset_rejection`` at ss_0c_1v62 prints ``pd_reset_nominal_v``,
       ``pd_reset_lowered_v``, ``first_trip_lowered_ns`` and ``early_lowered``
       (0.882 V, 0.754 V, 1263 ns and 0 at 10 nA in the CI run, ``early`` now read from the raw file). Icarus cases "trip one clock after rst falls" and
       "trip before arming" in ``tests/cases/sequencer_tb.sv``. Case
       ``trip_before_arming`` of ``logic_bench``, where the model's pixel
       trips within one clock of ``rst`` falling.
   * - DR-3
     - The 1 nA transients ended before the second trip at ff_70c_1v98, and
       a failed measure kept an old value.
     - high
     - Every transient runs to ``2 us + 1.1 * 70 fF * 1.3 V / iph`` (about
       102 us at 1 nA), since the pair's gate brings the node to about
       70 fF. Crossings are read from the raw file by the Tcl
       extractor, which fails on a missing crossing, and no figure is given
       without both trips and ``done``.
     - ``reset_rejection`` and ``linearity`` at ff_70c_1v98, 1 nA, show both
       trips and ``done`` (interval 28.19 us in the CI run). Tcl tests ``crossings-6``,
       ``crossings-7`` and ``missing-1``.
   * - DR-4
     - With the pair's n-well on the tail, the reference switch coupled the
       tail step onto ``pd`` through the gate-to-well capacitance.
     - high
     - The pair's n-well is tied to vdd.
     - ``kickback`` at every corner in the CI run prints ``switch_mv``.
   * - DR-5
     - The pair's channel charge alone was estimated above the kickback
       limit on a 32 fF node.
     - high
     - ``pd_cap`` (MIM 2 x 2 um, about 9 fF) and the 20/1 pair's gate bring
       the node to about 70 fF. The pair's length of 1 um was set by
       headroom and noise (R-1, R-2). The measured step is under the 8 mV
       budget, so no compensating capacitor is fitted.
     - ``kickback`` at every corner in the CI run (``switch_mv`` 3.1 to
       4.4 mV on the extracted channel).
   * - DR-6
     - The pair fell into triode at the 0.2 V trip when the mirror diode
       sat near 0.8 V.
     - high
     - nfet_01v8_lvt mirror with short L in weak inversion, pair n-well
       on vdd, checked against ``V_diode <= 0.2 V + Vsg - Vdsat - 50 mV``.
     - ``preamp_headroom`` at every corner in the CI run, and ``make
       preamp-dc``, which prints the pd-side device's Vsd and Vdsat and the
       output swing at the four corners (see R-1).
   * - DR-7
     - The noise budget did not close with a 1 uA tail.
     - high
     - The tail is 3.67 uA, not the planned 1.4 uA, which read 0.76 to
       0.91 mV. See the review of the budget change and R-2 below. The CI
       run reads 0.42 to 0.57 mV at the four corners on the extracted
       channel.
     - ``noise`` at both references and every corner in the CI run prints
       the integrated figure and the densities at 1, 10 and 100 MHz, with
       the source on ``pd`` and the differential cross-check.
   * - DR-8
     - One line fitted before the first trip mixed the two kickback steps.
     - medium
     - Each step is the jump between a line fitted just before its event
       and one fitted after it settles, both taken at the event. The two
       windows between the trip and the switch never overlap.
     - Tcl tests ``step-1`` (+3 mV then -8 mV), ``step-2`` (the other signs)
       and ``step-3`` (smooth bend reads 0 mV).
   * - DR-9
     - The bias mirror could power up at zero current, and no row showed
       start-up.
     - medium
     - The cascode gate comes from an uncascoded device on the input gate.
     - ``startup`` at every corner in the CI run prints ``settle_us``, and
       the same deck starts once from the zero-current state with ``uic``
       (``settle_zero_state_us``), since a ``.nodeset`` left ngspice in the
       normal state (R-6).
   * - DR-10
     - The spread budget did not reach the 0.5% goal.
     - low
     - Longer interval (2.4 us) and a 1 mV line for the offset change.
     - ``mismatch`` at every corner in the CI run prints each sample's trip
       offsets and delays beside ``interval_ns`` and
       ``single_interval_ns``.
   * - C-1
     - Signed figures held only by an upper limit let large negative errors
       pass (a count stopped early, a -5% reset shift, a downward kick).
     - high
     - ``count_error_lsb``, ``shift_pct``, ``trip_mv`` and ``switch_mv`` are
       magnitudes. The signed kicks are printed beside them.
     - Tcl tests ``count-error-2`` and ``count-error-3`` (a count above and
       far below), ``shift-1`` to ``shift-3`` and ``step-1``, ``step-2``.
   * - C-2
     - Only the leaves were to be drawn, so coupling between leaf routes
       onto ``pd`` (``comp`` falls 1.8 V, 0.35 fF gives 10.5 mV) was never
       extracted.
     - high
     - ``layout/channel.tcl`` assembles and routes the channel by hand with
       ``pd`` on 4.5 um of metal1 between vss lines. The channel is
       extracted with coupling capacitance and every channel bench
       simulates that netlist. ``pd`` couples 0.42 fF to ``vsel``, almost
       all inside the preamp, and nothing measurable to ``comp``.
     - Every channel row in the CI run, and the planted fault
       ``comp_beside_pd`` (``comp`` run beside ``pd``), which
       ``kickback_trip`` catches at every corner.
   * - C-3
     - A compensating capacitor from ``sel_b`` adds to the kick at the
       reference switch, since ``sel_b`` falls as ``pd`` is pulled down.
     - medium
     - No compensating capacitor is fitted, because the measured step is
       far under budget. Should one be needed, it is taken from a buffered
       ``sel``, which rises at the switch.
     - ``kickback`` in the CI run.
   * - C-4
     - A model that adds the switch kick to a linearly integrated node
       keeps a charge that the real pair returns before the second trip,
       which costs up to the whole 2% agreement limit.
     - medium
     - The model's node charge is ``Q_fixed(pd) + q_in(pd - vsel)``, with
       ``q_in`` taken from the extracted channel with ``pd`` held and the
       selected reference swept, so the charge released at the switch is
       taken back as ``pd`` nears the new reference.
     - ``model_agreement`` (``model`` bench) at every corner.

Review of the comparator budget change
--------------------------------------

The noise row forced a change of the plan's budgets: the preamp tail went
from 1.4 uA to 3.2 uA, the pair to 16/0.5, the gain stage load and the vbp
leg from 1.0 uA to 0.33 uA each, and the bias cascodes to nfet_01v8_lvt. A
reviewer who had only the specification, the plan and the change worked
cases through it, with copies of the project's decks at corners outside the
three locked ones. The reviewer found the power sum (4.93 uA from branch
currents), the bias operating points, the conversion timing, the counter
range and the kickback sound.

.. list-table::
   :header-rows: 1
   :widths: 6 36 7 26 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B-1
     - ``startup`` at ff_70c_1v98 reads 10.06 us. The bench's 0.5 pF across
       the bias source adds 99 nA during the 10 us ramp, so the tail runs at
       3.55 to 3.62 uA against the 3.52 uA edge of its band until the ramp
       ends. Every ff variant gives 10.00 to 10.06 us.
     - high
     - The supply now ramps in 1 us and ``settle_us`` runs from the start
       of the ramp, so the figure measures the bias and not the ramp (R-6
       below).
     - ``startup`` at every corner in the CI run (``settle_us`` 2.5 to 3.2 us, ``settle_zero_state_us`` 1.8 to 2.9 us).
   * - B-2
     - Noise exceeds 0.6 mV at 70 C and 1.62 V: 0.628 mV at ff and 0.2 V,
       0.606 mV at tt, 0.607 mV at ss. The pair's threshold falls with the
       supply, because its n-well is on vdd, and its headroom margin at
       0.2 V drops to 50 mV at ff_70c_1v62.
     - high
     - The comparator was resized for headroom and noise together (R-1 and
       R-2 below). The row now runs at 70 C and 1.62 V at every corner.
     - ``noise_hot_low_supply`` in the CI run (0.52 to 0.57 mV, worst at fs_70c_1v62).
   * - B-3
     - At the kit's fs process corner the pd-side pair device leaves
       saturation at 0.2 V (Vsd - Vdsat of -16 mV at 70 C and 1.98 V), the
       preamp swing falls to 71 mV and the trip offset moves by 16 mV
       between the trips.
     - medium
     - Fixed with R-1 below. fs_70c_1v62 is now a locked corner.
     - ``preamp_headroom`` in the CI run, and ``doc/cross_corners.rst``.

Review of the first circuit
---------------------------

The first landed channel was read as a design review reads it: leaves,
benches, waveforms and measurement code, with short runs at single corners
and crossings. Its findings and the fix as built:

.. list-table::
   :header-rows: 1
   :widths: 6 32 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R-1
     - At the kit's fs process, 70 C and 1.62 V the pd-side pair device
       left saturation at the 0.2 V trip (margin -53 mV). The preamp's gain
       fell to about 1 and the noise read 1.87 mV.
     - high
     - Pair 20/1 in place of 16/0.5 and mirror 12/0.35 in place of 2/0.35,
       so the pair's Vsg rises and the mirror's Vgs falls. The rule
       ``V_diode <= 0.2 V + Vsg - Vdsat - 50 mV`` holds at every corner and
       crossing.
     - Rows ``preamp_headroom`` and ``preamp_headroom_hot_low_supply`` in
       the CI run (57 mV at fs_70c_1v62, 179 to 339 mV elsewhere), the preamp's own row
       ``pair_headroom`` on its drawn layout, and ``doc/cross_corners.rst``.
   * - R-2
     - The noise row had no margin (0.596 mV at ff_70c_1v98) and missed at
       70 C and 1.62 V (0.628 mV).
     - high
     - 11.7 kOhm of res_high_po in each mirror source, a tail of 22 units
       (3.67 uA) paid for by halving the vbp leg to 0.167 uA, and whole
       matched units throughout the bias so the tail holds across corners.
       The per-device breakdown at the worst case is in the design notes.
     - ``noise`` and ``noise_hot_low_supply`` at every corner on the
       extracted channel in the CI run (0.42 to 0.57 mV, 0.53 mV at ff_70c_1v98), and ``noise`` in the
       channel's own configuration.
   * - R-3
     - A comparator stuck low after the reference switch gave ``done`` with
       a count of 7 and no flag.
     - high
     - After blanking the sequencer waits for a synchronised high ``comp``.
       If none comes within eight clocks it sets the new output ``stuck``,
       holds the count and never raises ``done``.
     - Icarus cases ``stuck_low_after_switch``, ``late_return_within_bound``,
       ``late_return_past_bound``, ``reset_while_counting`` and
       ``reset_while_blanking`` in ``tests/sequencer.test``. Case
       ``stuck_low_after_switch`` of ``logic_bench`` around the model, and
       the planted fault ``stuck_bound_one_clock_long`` that it catches.
   * - R-4
     - A halved power average, a reset shift taken against its own nominal
       run and ``switch_mv`` printing the trip step all passed.
     - high
     - The figure arithmetic is in tested procedures
       (``scripts/figures.tcl``, ``conversion.tcl``, ``measure.tcl``), and
       each post script only loads its runs and prints.
     - Tcl tests ``power-*``, ``rejection-*``, ``shape-*`` and the files
       ``tests/figures.test`` and ``tests/post.test``.
   * - R-5
     - The blanking test's glitch fell inside the first trip's low pulse,
       so the reader passed with its blanking removed.
     - medium
     - The glitch comes 10 ns after ``comp`` is high again.
     - Tcl test ``trips-2``, which failed on a copy of the reader without
       blanking (read 70 ns in place of 2400 ns).
   * - R-6
     - The zero-current start was never simulated, and the start-up figure
       measured the 10 us ramp.
     - medium
     - The supply ramps in 1 us and ``settle_us`` runs from the start of the
       ramp. The deck also starts from the zero-current state with ``uic``
       and ``.ic`` and prints ``settle_zero_state_us``, and prints
       ``settle_slow_ramp_us`` after a 10 us ramp.
     - ``startup`` at every corner in the CI run (``settle_us`` 2.5 to 3.2 us, ``settle_zero_state_us`` 1.8 to 2.9 us).
   * - R-7
     - The reset-rejection post script printed ``early`` as a literal 0,
       and the DR-2 row above cited it as a result.
     - medium
     - ``early`` and ``stuck`` are read from each run's raw file. The DR-2
       row now cites the sampled value.
     - Tcl tests ``flags-1`` to ``flags-3`` and ``post.test``; ``reset_rejection``
       in the CI run.
   * - R-8
     - The differential cross-check of the noise bench read 45% above the
       figure, because half its signal sat behind the 5 kOhm and 1 pF line.
     - low
     - The reference half enters after the line, so the cross-check sees
       the comparator alone.
     - ``differential_input_mv_rms`` beside ``input_mv_rms`` in ``noise``
       (7 to 9% above ``input_mv_rms`` in the CI run).

Review of the corner and layout changes
---------------------------------------

The changes made while the corners were closed and the channel was drawn
(the comparator's new sizes and mirror resistors, the 22-unit tail and the
bias units, the 2 x 2 um node capacitor, the sequencer's recovery state and
``stuck`` output, the new start-up and bias-step benches, and the drawn
channel) were reviewed in the same way. A reviewer who had only the
specification, the plan and a list of these changes worked cases through
them, with copies of the project's decks at the four corners and at seven
crossings, on the extracted channel. A second reviewer, whose brief by a
slip held the plan without the list of changes, reviewed the sequencer as
written against the plan and found the same first fault. Neither found a
fault of high or medium severity.

.. list-table::
   :header-rows: 1
   :widths: 6 36 7 26 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L-1
     - ``stuck`` also flags a bright pixel whose comparator works. Any
       interval under eight clocks (a photocurrent above about 190 nA on
       the 78 fF node) puts ``pd`` below ``vref2`` before the first
       recovery sample, so the conversion ends in ``stuck`` with count 14,
       exactly as a comparator stuck low. At 200 nA the real interval is
       142 ns at tt_27c_1v80. At 150 nA the channel still converts (count
       10, 0.40 LSB).
     - low
     - The specified range ends at 10 nA, where the interval is 2.8 us. The
       RTL comment, the README and the design notes now say that ``stuck``
       means a comparator fault or light over the range, so a readout
       treats it as saturated bright. A separate check of a dead comparator
       while ``rst`` is high is left to the row-level work.
     - The reviewers' runs of ``conversion`` at 150 nA to 1 uA with a
       longer transient, tt_27c_1v80 and ss_0c_1v62; Icarus case
       ``stuck_low_after_switch``.
   * - L-2
     - The node is larger than the list of changes said (67 to 74 fF). The
       10 nA and 1 nA intervals give 74 fF at tt_27c_1v80 and 78 to 79 fF
       at ss_0c_1v62, so the dark interval at 100 fA reaches 312 ms against
       the counter's 335.5 ms. Separately, the reset switch's ``pd``
       diffusion leaks 70 fA to the substrate at 70 C (0.6 fA at 27 C), so
       the node's dark floor is about 170 fA there, which the model must
       carry.
     - low
     - No change to the circuit: the counter overflows only above 84 fF.
       The figures are corrected in the README and the design notes, and
       the model's leakage table, taken from the extracted channel at each
       corner, carries the diffusion leakage with its temperature. The dark
       interval is now a row of the model, ``model_dark_in_range``.
     - ``conversion`` and ``linearity`` in the CI run; the reset switch's
       ``off_leakage`` row (70.5 fA at fs_70c_1v62); ``model_dark_in_range``
       and ``dynamic_range`` (``model`` bench).

Cases worked that did not fail include the pair headroom with resistors
high at fs, 70 C, 1.62 V (54 mV against 50 mV), the tail's saturation at
the 0.6 V trip, start-up at sf and 0 C (3.3 us), the gain-stage load at
start-up, noise with resistors low (0.572 mV at fs_70c_1v62), reset
rejection at fs and 0 C, the 1 nA transient length at ff_70c_1v98 (``done``
at 83 us against 102 us), the comparator's recovery after ``sel`` (1.0 to
1.4 ns), kickback at sf and 0 C and at ff with resistors high (4.0 mV), the
spread at fs_70c_1v62 (0.27%), the sequencer edge by edge, the power sum and
the CPU time of the CI run.

Review of the drawn channel
---------------------------

The drawn, extracted and modelled channel was read as a design review reads
it, with a clean-clone run and short runs of its decks. Nothing found broke
a row of the specification. Its findings D-1 to D-11 are kept here with the
fix as built or the step that carries it. "Full run" means
``signoff run signoff/nestic.toml`` as ``.ci/run`` ran it on a clean clone
of commit 1f2066e.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix as built, or the step that carries it
     - Test or run
   * - D-1
     - ``vsel`` couples 0.42 fF onto ``pd`` between the interdigitated gate
       straps inside the preamp, and the switch step rose from 1.8 mV on
       the schematic to 3.1 to 4.4 mV.
     - high
     - Not changed yet. The pair's straps are drawn again with the
       pixel's layout.
     - ``kickback_switch`` in the full run (3.9 to 5.6 mV against 10 mV).
   * - D-2
     - The mirror's source resistors are two strips side by side, not
       common-centroid.
     - medium
     - Not changed yet; with the pixel's layout.
     - none yet
   * - D-3
     - The ``vbp`` diode sat alone in the bias, 20 um from the 22 tail
       units it sets, with no dummies.
     - high
     - The diode is the centre finger of the preamp's tail array, five
       rows of seven 3/2 fingers, with a dummy gated off on each side and
       the 22 tail units point-symmetric about it. The bias's output
       cascode sinks the 0.167 uA leg from it.
     - LVS of ``preamp``, ``bias`` and ``channel``; ``vbp_leg_current``
       (166.7 to 168.2 nA). The mismatch bench prints each sample's tail
       current: ``tail_current_spread`` reads 7.5% at tt_27c_1v80, most of
       it from the bias's single 2/2 output unit and the single diode
       unit. Larger leg and diode units are left for the row's bias.
   * - D-4
     - No substrate ring around the channel, and the extraction ties the
       substrate to vss.
     - medium
     - Not changed yet; with the pixel's layout.
     - none yet
   * - D-5
     - ``pd`` falls below ground after the second trip.
     - high, for an array
     - The row's pixel holds its own ``pd`` in reset from its end of
       conversion (``rst_pix``), in the row step.
     - ``row_pd_floor``, in the row step
   * - D-6
     - The noise row refers the noise to ``pd``; referred differentially
       it reads 0.603 and 0.614 mV at fs_70c_1v62, printed nowhere.
     - medium
     - The datasheet states the referral and its reason and prints both
       figures. Our own row ``noise_differential`` judges the differential
       figure at 0.6 mV. It misses at fs_70c_1v62 and stands on
       ``signoff/pending`` with its figures; the channel's power row leaves
       no current to buy it back.
     - ``noise_differential`` in the full run.
   * - D-7
     - The zero-current start printed nothing when the tail never settled,
       and no row judged it.
     - medium
     - The start-up deck prints the run's length when the tail is still
       outside its band at the end, and our own row
       ``startup_zero_state`` holds the zero-state start to 10 us.
     - ``startup_zero_state`` in the full run; a trial with the tail
       target at 30 uA failed both start-up rows at 20 us.
   * - D-8
     - ``signoff`` labels the rows of the models configuration "on the
       schematic" while their benches simulate extractions, and the
       datasheet's source column was fixed by row name.
     - low
     - The datasheet's source column is read from each run's
       ``cells.spice``, and its open items record the label. A ``tool:``
       row on ``signoff/pending`` was tried: the label is not a failing
       item of the run (its ``report.json`` holds only a note on the kit's
       buffer cell), and ``signoff`` then reports that nothing fails under
       the row and asks for it to be removed, so it was removed.
     - ``tests/datasheet.test`` (17 cases); ``make datasheet-table`` from
       the full run.
   * - D-9
     - A reference switch kicks the shared ``vref2`` by 22.7 mV.
     - high, for an array
     - The row's settle lines, in the row step.
     - ``row_crosstalk``, in the row step
   * - D-10
     - CI ran 46 minutes, most of it 1 nA transients running on past
       ``done``.
     - medium
     - Every converting transient stops when a copy of ``done`` through
       1 MOhm and 0.1 pF passes half the supply, about 70 ns after
       ``done``; ``tstop`` stays as the safety end.
     - The whole ``.ci/run`` on a clean clone (57.5 minutes on 8 cores,
       over the 30-minute aim: the 1 nA runs and the model bench remain
       the bulk of it).
   * - D-11
     - ``pd`` takes 42% of any supply ripple through the pair's n-well.
     - high
     - The pair has its own well, held by the well filter: a precharge
       switch to ``vdd`` while ``rst`` is high, a 4 to 14 pA hold from the
       hold bias between resets, and 1.9 pF of MOS capacitance (the
       filter's own and a second capacitor). Our own row
       ``pd_supply_coupling`` reads 1.3 to 1.5% at 100 kHz, but 10.0 to
       12.6% near 100 MHz, where the tail's own capacitance to ``vdd``
       carries the ripple, and it stands on ``signoff/pending``.
     - ``pd_supply_coupling`` in the full run; the leaf rows
       ``well_ripple``, ``well_hold``, ``well_precharge``,
       ``hold_current`` and ``well_capacitance``.

The lesser findings that touch code were taken as follows. The noise
bench clears ``crossing`` before each sweep. ``tests/model.test`` matches
its figure exactly. The four surviving measurement mutants (the 2 ns guard
of the pre-event fit, the excursion window's start, an ASCII raw file with
a second plot, the raw header's variable count) each have a tcltest case
that fails on the mutation. The datasheet says that the combined models
vary no gate capacitance and that the logic bench runs round design values.
The model agreement is taken against a noise-free model conversion. The
layout fault's patch says at which corners the dark pixel overflows. The
bars over the pair, the MIM's dummies and antenna check, the layout
helpers defined in several files, the layout picture's resolution and the
``pd`` run's length and shield come with the pixel's layout.

Review of the well change
-------------------------

The pair's own well, the well filter and its hold bias, and the ``vbp``
diode's move into the preamp changed the channel's plan. One reviewer who
had only the specification and a description of the change worked cases
through it, on a schematic of its own built from the stated sizes, with
the gain stage, the bias and the sequencer's timing guessed. Its five
findings follow, with what the extracted channel shows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - N-1
     - At the reference switch the tail falls about 0.3 V, the on device's
       channel and junctions move ``nw`` by 21 mV on 1 pF, and 42% of that
       reaches ``pd``: 8 to 10 mV more kickback, against a 10 mV limit, in
       the reviewer's rebuild.
     - high (as reported)
     - The extracted channel does not show it at that size: with the well
       on 1 pF ``kickback_switch`` read 4.2 to 6.1 mV, against 3.6 to
       5.0 mV with the well tied to ``vdd``. The second well capacitor
       brings the well to 1.9 pF and the step to 3.9 to 5.6 mV.
     - ``kickback_switch`` at the four corners in the full run.
   * - N-2
     - The well sags as ``pd`` falls, through the pair's gate, and at the
       second trip at fs_70c_1v62 it sits 35 mV below ``vdd`` in the
       rebuild, which takes about 5 mV of the pair's 7 mV headroom margin.
     - medium
     - Measured on the extracted channel at 10 nA the sag at the second
       trip was 57 to 87 mV on 1 pF and is 31 to 47 mV on 1.9 pF. The
       headroom benches now hold the well 50 mV below ``vdd``.
     - ``preamp_headroom`` and ``pair_headroom`` in the full run
       (54.0 mV at fs_70c_1v62, thin).
   * - N-3
     - Operating-point benches see the well at ``vdd``, while in a
       conversion it sags, and in the dark, with intervals far longer than
       the hold's 1.5 to 6 ms, it recovers, so interval times current bends
       by about 3% between dark and 1 nA.
     - medium
     - The linearity row from 1 nA to 10 nA is met. The bend is about half
       as large on 1.9 pF, and the model does not carry it yet: the row's
       model takes the well's divider and relaxation.
     - ``linearity`` in the full run; a dark-current transistor run is
       left to the row's model.
   * - N-4
     - Magic's extraction has no n-well to substrate diode, about 0.3 pA
       at 70 C for the pair's well, as much as the pair's own junctions.
     - low
     - No change: ``well_hold`` draws 1 pA from the well with the filter
       alone, three times the pair's junction leakage, and the hold
       carries 3.9 pA at fs_70c_1v62.
     - ``well_hold`` and ``hold_current`` in the full run.
   * - N-5
     - Transient benches run at ngspice's default gmin, which draws about
       4 pA from the well, as much as its hold at 70 C.
     - low
     - No change: every transient starts in reset and ends within about
       100 us of it, where the drain moves the well by 0.4 mV at most.
       Operating-point benches and the model's characterisation runs use
       gmin 1e-18.
     - ``noise`` and ``supply_coupling`` in the full run.

The reviewer also checked, and found sound: the precharge before the first
conversion, including the lowered ``rst`` of the reset-rejection run; the
hold's arithmetic; the well's noise (about 5 uV in the band, 0.42 of it on
``pd``); the reset rejection; the dark interval against the counter; the
power sum; and that fs_70c_1v62 is the worst headroom case of ten. It did
not check the project's own netlists and layout, mismatch or the supply
ripple figures.
