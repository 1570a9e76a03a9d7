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

``startup`` at ff_70c_1v98 reads 10.06 us against 10 us. The bench's 0.5 pF
across the bias source adds C dV/dt, 0.1 uA or 9.9% of the bias current at
1.98 V, for the whole 10 us ramp. At ff the tail sits 2.4% above its 3.2 uA
design value, so it stays above the 10% band until the ramp ends and settles
56 ns later. Attempts so far:

- first cut, 1.4 uA tail held slightly under its design value: 5.6 us at ff
  (the noise row failed there)
- 3.2 uA tail from an exact 1:3 and 19:2 mirror: 10.06 us at ff

Any mirror whose current at ff is at or above its design value misses by
the same margin, so the row stays on the pending list.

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
