Design review
=============

Every finding of the reviews of the plan, with its severity, the fix (or the reason there is
none) and the test or run that covers it. Severity is graded by what the fault would have done
unfixed: *high* voids a binding row or signs off a block that does not work, *medium* lets a
check pass that should fail or costs a budget, *low* misleads a report. Items still open are also
rows of ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 28 29

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The follower filter of 5 MOhm and 5 pF has its corner at 6.4 kHz and does nothing at
       1 kHz, so ``psrr_1k`` at zero load rests on the loop alone.
     - high
     - 368 rhigh strips (about 60 MOhm) under 42 MIM plates (about 25 pF): 105 Hz at tt and
       196 Hz at the hot bcs corners, the fastest.
     - ``patlo analyse ldo`` (PSRR at 1 kHz split into loop and follower per corner,
       doc/analysis.md); the ``psrr_1k`` row on the schematic in ``signoff run``. The row
       waits for the layout (``ldo:spec:psrr_1k``).
   * - DR-2
     - Iq at the hot bcs corners with a constant-gm bias runs up to 2.2x typical.
     - high
     - Bias resistor of 8 rppd strips, never rhigh.
     - ``iq_zero_load`` at the seven corners in ``signoff run``; the branch budget in
       ``patlo analyse ldo``, closing to 1 % on the .op.
   * - DR-3
     - ``lstb`` phase wraps at +-180 deg, and only the first crossing is measured.
     - high
     - benches/lstb.sp: ``cph()`` referenced to its DC value, least margin over every 0 dB
       crossing, ``gm_db`` only where the phase reaches -180 deg and in ``may_fail``.
     - tests/test_benches.py on ideal loops of +60, +30 and -30 deg and one with two crossings.
   * - DR-4
     - ``make pex`` falls back silently when kpex is absent.
     - medium
     - ``make pex`` exits 1 while it is not built.
     - Not built: ``patlo:pex:kpex``, ``patlo:make:pex``.
   * - DR-5
     - An unmet stretch row has no legal pending row.
     - medium
     - ``patlo:stretch:ROW`` rows with ``attempt n/3``; ``make release`` exits 1 while not
       built.
     - ``signoff/pending``; the release rule is ``patlo:make:release``.
   * - DR-6
     - CI time over budget, run count unknown.
     - medium
     - Run count and time of each check in doc/ci-time.md; 100-square resistor and
       20 x 20 um MIM units by default.
     - doc/ci-time.md, from a ``.ci/run`` on a clean clone.
   * - DR-7
     - The half-pass-array fault rests on a thin margin at the 2.7 V corners.
     - medium
     - The analysis prints the full and half array currents at the least VSD; the array is not
       shrunk to catch the fault.
     - ``patlo analyse ldo`` (ss_cold, ss_hot, sf); the ``half_pass_array`` fault in
       signoff/ldo.toml, rebuilt in layout and netlist and judged on its extraction. Pending
       ``ldo:faults:half_pass_array``.
   * - DR-8
     - ``psrr_tran`` with a 10 mV ripple measures solver noise.
     - medium
     - benches/psrr_tran.sp: 100 mV sine, ``reltol=1e-6 vntol=1e-9``, 1 us steps, six whole
       cycles after 6 ms.
     - ``patlo analyse ldo`` at tt (within 2 dB of ``psrr``) in ``make test``;
       tests/test_benches.py on a 40 dB stand-in.
   * - DR-9
     - ``{iload}`` is undefined in ``loadreg`` and ``step``.
     - high
     - Each deck reads only the parameters its rows supply; ``loadreg`` sweeps its own sink and
       ``step`` drives its own PWL sink.
     - tests/test_benches.py and tests/test_benches_regulation.py: every deck with each of its
       parameters left out fails, and no deck reads a parameter outside its list.
   * - DR-10
     - Nothing builds the GDS on a clean clone, and faults never rebuild.
     - high
     - ``make test`` depends on ``make gds``; every fault has a ``build`` with relative paths.
     - ``.ci/run`` on a clean clone with an empty HOME; signoff's faults check, which rebuilds
       the LDO's layout (``make gds``) for ``filter_short``, ``miller_open``,
       ``swapped_input_pair`` and ``half_pass_array``; tests/test_fault_patches.py reads each
       patched floorplan back.
   * - DR-11
     - Extracted netlists' port order follows the layout's labels.
     - medium
     - ``make pex`` wraps each extracted netlist by pin name.
     - Not built: ``patlo:pex:kpex``.

Review of the transients
------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 28 29

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - DR-12
     - A linear path from VOUT into VGP is more compensation: the loop sees C_M + C_d, and
       T(1 kHz), which carries most of every corner's PSRR at 1 kHz, falls by
       20 log((C_M + C_d) / C_M). ``lstb`` cannot flag it, because the margin rises.
     - high
     - No linear path is added: attempt 1 moves C_M, attempt 2's detector is class B (its
       outputs are off at the operating point, so C_d is zero in the nodal model), attempt 3
       adds current to the tail, not to VGP. A linear path is held to C_d <= C_M (10^(m/20) - 1).
     - ``make attempt``, PSRR at 1 kHz of each attempt at the seven corners
       (doc/runs/attempt-ldo_ssr_cascode.txt, attempt-ldo_ssr_detector.txt,
       attempt-ldo_ssr_adaptive.txt): the detector keeps the design point's 47.6 dB, the
       adaptive bias falls to 43.2 dB through its larger tail at 2 mA.
   * - DR-13
     - Two opposing quiescent paths of N x 0.1 uA into VGP mismatch by about 140 nA: 24 mV of
       input offset, 4 % of ratio error.
     - high
     - The class-B detector subtracts a threshold before its mirror, so no DC current enters
       VGP; a design point whose threshold does not exceed the bias through PD is refused; the
       Iq room of every attempt is one table at the hot bcs corners.
     - tests/test_detector.py (the stand-in: under 1 nA into VGP at rest, no output below the
       threshold, the stated current above it, both edges; the fall above the threshold is a
       listed miss); tests/test_spec_input.py (``detector_threshold_equal``); ``make attempt``
       on attempt 2, ``ratio_error_mismatch`` +0.80 % over the 40 samples; the Iq table in
       doc/analysis.md (Undershoot attempts).
   * - DR-14
     - A larger tail with a smaller C_M adds loop gain, so the shorted filter can survive the
       40 dB row; a detector can be compensation by itself, so the open C_M can survive.
     - high
     - An attempt is kept only where both schematic faults still fail their rows at every
       corner, beside every binding row; the design is never weakened to catch a fault.
     - ``make attempt`` runs both faults at each corner and prints ``kept``;
       tests/test_attempt.py (a fault surviving at one corner drops the attempt). Attempt 1:
       the shorted filter survives, so it is not kept. Attempts 2 and 3: both faults are caught
       at every corner; neither is kept, for a lost start-up run and a lost mismatch sample.
   * - DR-15
     - A 10/0.45 um discharge diode conducts 20 nS at zero bias at ff, 125 C, which moves the
       filter corner from 196 to 336 Hz and rectifies a supply ripple.
     - medium
     - ``vg_discharge`` is 0.3/5 um, its n-well on VIN; its zero-bias conductance is printed
       beside the filter resistor's in the analysis.
     - ``patlo analyse ldo``: ``g_discharge_ps`` 47.6 pS against ``g_filter_ps`` 28,157 pS at
       ff_hot (doc/runs/analyse-ldo.txt); ``psrr_1k`` at the seven corners in ``signoff run``;
       the ``restart_peak`` row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 28 29

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Nothing gates start-up: a constant-gm bias stuck at zero current passes every .op, .dc
       and .ac row.
     - high
     - benches/startup.sp and the ``startup`` row of signoff/ldo.toml: VOUT within 2 % of 1.2 V
       at the end, at the seven corners, 0 and 2 mA, 10 us and 1 ms ramps, VG_F discharged and
       still charged.
     - ``signoff run`` (the row on the schematic; ``ldo:spec:startup`` waits for the layout);
       tests/test_benches_regulation.py (a cell that never starts fails the row).
