Design review findings
======================

These findings on the plan came from hand calculation and small nodal models made before any
circuit was designed. R1 to R7 came first, and S1 and S2 from a later reading of the plan. R8 to
R11 and T1 to T4 came from a reading of the first cut's netlists and waveforms and a review of the
layout plan, checked with short schematic runs. D1 to D8 came from a review of the trim mode before
it was designed, and from held-out runs on the extracted core. D9 to D13 came from a review of the
trim mode's first landing, its CI logs and a rerun of the dettrim bench at ss_hot. D14 came from the
pdet bench run at fast transistors and 85 C. Each is a failing case, with the fix the design carries
and the test or run that checks it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - With the loop capacitor from ``res`` to the gate the negative resistance grows as
       gm w^2 (L1+M)(L2+M) while the inductor loss stays constant, so a resonator trimmed
       for loss at 2.44 GHz goes negative above the band (about -2.6 ohm over 3.3 to 6 GHz at
       ff_cold at trim code + 2 in the hand models).
     - A 350 ohm rppd gate resistor forms a pole near 6 GHz with the gate capacitance. The
       loop capacitor is 5.4 pF. The choice came from the resonator-alone Zin sweep
       (Q-enhancement cell design note), and the stability bench prints gm over the bound.
     - stability bench, ``stability_re_zin`` and ``stability_ringing`` at all four corners;
       ``make rolloff``
   * - R2
     - high
     - Series-C coupling puts the 3-dB midpoint 75 to 140 MHz above the resonators, so a bank
       centred on the resonators runs out of codes at ff_cold.
     - The fixed bank capacitor is set so that the trimmed midpoint sits at 2.44 GHz near the
       middle of the code range at tt (the bank design note gives the code), which leaves codes
       both ways for the capacitor corners.
     - filter bench, ``centre_frequency`` at all four corners
   * - R3
     - high
     - DNL taken through M1's current fails from DIBL alone, since M1 sits at Vds = vdd and its
       replica at Vds = Vgs.
     - The dac bench reads the bias cell's own supply current with both cells as its load. The
       code 31 cell current is held under 0.8 mA including that ratio.
     - dac bench, ``dac_dnl`` with 30 samples at all four corners
   * - R4
     - medium
     - The unenhanced filter is 730 to 800 MHz wide, so a 2.0 to 2.9 GHz sweep loses an edge
       and a measurement that must fail on missing input aborts the trim.
     - The trim sweeps 1.6 to 3.4 GHz and skips, and reports, a code whose edge is still off
       the sweep.
     - trim tests (off-sweep edge case); every trimmed bench
   * - R5
     - medium
     - A trim at code 30 or 31 has no code + 2, and clamping would test a weaker case.
     - A trim above code 29 reports failure. The stability bench prints no figure when code + 2
       passes 31, so both rows stand unmet.
     - trim tests (code 29 and code 30 cases); stability bench
   * - R6
     - medium
     - The sign-off command reads a tiny ``ring_mv`` as a unit slip, and a signed model error
       in dB passes a lone maximum when negative.
     - ``ring_mv`` is listed in ``as_printed``. The model bench prints the absolute error.
     - ``stability_ringing``; ``model_agreement`` once the model exists
   * - R7
     - low
     - Currents from an operating point per code hide a failed operating point.
     - The dac bench steps the codes as one transient staircase and reads each current from
       the transient.
     - dac bench
   * - S1
     - high
     - The stability rows apply to the extracted core with its coupling capacitors open, but a
       bench that assembles separate cells misses the core's own routing at ``res``, ``tap``,
       ``bias`` and the supplies, and could pass while the routed core is unstable.
     - The core is split into ``antq_resonators`` (both cells, both banks, the DAC and the
       decoupling, with all their wiring) and the J-inverter. The layout script draws
       ``antq_resonators`` as a cell of its own and ``antq_core`` from it, and the stability
       and zin benches run on the extraction of ``antq_resonators``.
     - stability bench in signoff/antq.toml and zin bench in signoff/antq_resonators.toml, on
       the extraction
   * - S2
     - high
     - A model that trims itself stops at its own code, where its error against the
       transistors can read 0.4 dB while the error at the production codes is 0.6 dB, and its
       trim does not run at 27 C and 1.2 V.
     - The model bench must take the codes from the production trim of the transistor filter
       at 27 C and 1.2 V, and compare model and transistors at those codes at the corner's
       supply and temperature.
     - model bench, ``model_agreement`` at all four corners on the extraction
   * - R8
     - high
     - The ringing row was judged after a power-up from 0 V, from 100 to 300 ns, while the loop
       gate was still settling through R1 C1 (0.05 V at 100 ns against 0.44 V settled at tt), so
       M1 was nearly off in the window.
     - The stability bench starts its transient from the operating point, steps the supply from
       the corner's value to the far end of 1.08 to 1.32 V and back, and judges 100 to 150 ns
       after each step. The power-up stays as a bias start-up check (90 % within 1 us).
     - stability bench, ``stability_ringing`` at all four corners
   * - R9
     - medium
     - The trim's binding loaded libngspice from one fixed path, so a machine with only Debian's
       package would fail every command bench.
     - The library is taken from ``NGSPICE_LIBRARY``, then from the loader's search, and a miss
       names both. ``.ci/run`` installs Debian's ``libngspice0`` where neither finds it.
     - trim tests of the loader (a made-up path, a failed search); CI on a clean clone
   * - R10
     - medium
     - The bank's span had no figure, so nothing showed that 4 bits cover +-150 MHz.
     - The filter bench prints ``span_mhz``, the 3-dB midpoint at code 0 minus that at code 15
       at the held bias code, for the locked row ``tuning_span``.
     - filter bench, ``tuning_span`` at all four corners
   * - R11
     - high
     - Consecutive transients in one libngspice session drift (7.68, 7.30 and 7.10 mV for three
       identical tones), and most of the first cut's compression figure was this drift.
     - Every transient runs in a fresh session with the held codes. The tone bench repeats its
       first tone at the end and fails beyond 0.02 dB.
     - tone bench, ``compression`` and ``repeat_diff_db`` at all four corners
   * - T1
     - high
     - The schematic span was 301.6 MHz at ff_cold, where best-case MIMs shrink every step, and
       the bottom plates of the coupling capacitors on res would take it under 300 MHz.
     - The bank unit grew from 4.69 to 5.0 um and CF shrank from 18.53 to 17.95 um, which keeps
       the trimmed code near mid-scale. On the extraction CF shrank again to 17.2 um, because
       the drawn wiring lowered the band. C01 and C23 have their bottom plates on the ports, and C12
       is two halves of opposite orientation, in the schematic and the layout.
     - filter bench, ``tuning_span`` on the extraction; schematic span in the capacitor bank
       design note
   * - T2
     - high
     - At ss_cold the loop settles with a time constant of 0.43 us, so a window opened after a
       power-up still saw M1 at 67 % of its settled gm.
     - As R8: the step starts from the operating point, and the bench prints both loop gates at
       the first step and fails below 99 % of their operating point.
     - stability bench, ``gate_settled_ratio``
   * - T3
     - high
     - A power-up run long enough to settle, repeated in the drawn resonators' configuration,
       would put 19 to 35 minutes on CI.
     - A ``zin`` bench (Re(Zin) only) serves signoff/antq_resonators.toml. The ringing runs once
       per corner from the settled state. Planted faults aim at AC rows. ``.ci/run`` prints the
       wall time of each configuration.
     - CI wall time
   * - T4
     - high
     - The stability bench read M1's gm by its schematic device path and C1 from a
       ``.subckt antq_qcell``, which an extraction does not have.
     - gm over the bound is taken from an operating point of the schematic netlists and printed
       as ``gm_over_bound_schematic``. The loop gates are probed by their flattened names on an
       extraction (``xres.xq1_gate``).
     - stability and zin benches on the extraction
   * - D1
     - high
     - No RF input rating, while the compression sweep and the figure of merit went to +10 dBm,
       where M1 sees 2.1 to 2.3 V drain to source. The gain also rose by 1.4 dB at ff_cold.
     - Every terminal pair of the thin-oxide devices is rated 1.6 V and the MIM 15 V (RF input
       rating design note). The stress bench finds the rating at 2.44, 1.9 and 5.5 GHz by
       bisection, compression and the figure of merit stop at it, and a 1 dB gain change either
       way counts as the 1-dB point. The circuit mends are in the same note.
     - stress bench, ``rf_input_rating`` at all four corners; ``make stress-sweep``,
       ``make compression``, ``make fom``
   * - D2
     - medium
     - The README's main command built no model, so every bench of signoff/antq.toml stopped on
       a missing OSDI file in a fresh clone.
     - ``make`` alone builds the netlists, the layout and the model, and the README's command is
       ``make && signoff sim ...``.
     - the README's command in a fresh clone with an empty HOME
   * - D3
     - high
     - A reading error of a few hundredths of a dB moved the detector trim by up to 9 bias codes,
       and upwards, where the stability rows were never run.
     - One guard band E (the detector's own terms and the tester's S11 residual) lowers every
       loss reading, so the detector trim holds the \|S21\| search's code or up to 2N codes
       below it, never above.
     - dettrim bench: ``dettrim_bias_not_above``, ``dettrim_bias_within_guard``,
       ``dettrim_reading_within_guard`` and the loss rows at its codes
   * - D4
     - high
     - \|1 + S11\|^2 at 2.44 GHz moves 0.07 to 0.18 dB between bias code 0 and the trim code, so
       one threshold taken once stops the search early.
     - The detector tester takes S11 at the codes of each loss reading. The logic's threshold
       word comes with each reading.
     - dettrim bench (S11 at each reading's codes, with a -40 dB residual in the direction
       that reads more loss); trim_search bench, whose threshold word changes with the codes of
       every reading
   * - D5
     - high
     - Settling with the tone on, mismatch with tones and a stepped stress sweep would have put
       about 3 h on CI, and dettrim meant to read another bench's results.
     - Settling without RF through the AC sensitivity of \|S21\|, the detector's step and
       mismatch on antq_pdet alone, the rating by bisection, the full sweep as a make target,
       and dettrim's own short detector runs.
     - CI wall time, printed per configuration
   * - D6
     - medium
     - Detector tilt and law error move the 3-dB midpoint by about 1.4 MHz, enough to pick the
       neighbouring frequency code on a near tie.
     - The frequency code may be the neighbour where two midpoints lie near a tie (the window is
       fixed at 10 MHz since D9), and the bias code is compared with an \|S21\| search at the
       code of the detector trim's own bias steps.
     - dettrim bench, ``dettrim_frequency_code`` and ``dettrim_midpoint_error``
   * - D7
     - medium
     - Static tables in the logic's bench read the same however long the logic waits.
     - Readings settle exponentially in the logic's bench, which asserts the waits.
     - trim_search bench: 0 failed checks in 11 cases; the planted slip
       ``trim_search_bias_wait_short`` (a 50-cycle bias wait) fails 136 checks (trim search
       design note, from a run at commit 51d7e8e)
   * - D8
     - high
     - At the crossing of ss transistors and best-case passives the trim held bias code 26 and
       one of ten samples needed 30, where the trim fails.
     - The replica in the bias DAC is 6 of M1's 24 fingers in place of 8, so each M1 carries
       4 times the DAC current. The crossing is a configuration of its own.
     - signoff/antq_crossing.toml (``crossing_trim_code`` at most 20, every sample at most 27,
       ``trim_ok``); ``trim_bias_code`` at every corner; ``make crossings``
   * - D9
     - medium
     - ``dettrim_frequency_code`` missed at ss_hot and ss_cold, though not through the
       detectors. The detector trim held bias code 7, two under the \|S21\| trim's 9, and at
       bias code 7 the \|S21\| sweep itself picks frequency code 5, as the detector sweep did.
       The row compared with code 4, the \|S21\| pick at bias code 9, and its tie window grew
       with the measured midpoint error.
     - The row compares with the pick of an \|S21\| sweep at the detector trim's own held bias
       code, the same code or its neighbour where the two \|S21\| midpoints lie within a fixed
       10 MHz of equal distance from 2.44 GHz. A new row holds the detector sweep's midpoint
       error to 5 MHz, the error that the 0.1 dB flatness budget allows.
     - dettrim bench at all four corners, ``dettrim_frequency_code`` and
       ``dettrim_midpoint_error``
   * - D10
     - high
     - The RF input rating missed at tt (-1.25 dBm) and ff_cold (-3.75 dBm). With den low the
       detector's input follower had its gate at vss behind its port capacitor and its drain
       at vdd, so the coupled tone added to the whole supply across gate and drain (1.64 V at
       -2.5 dBm and 5.5 GHz at ff_cold).
     - With den low every terminal of each follower rests near vss (RF input rating design
       note); the pair is redrawn and extracted.
     - stress bench at all four corners, ``rf_input_rating``; pdet bench for the den-low
       current, the loading and the settling after den rises
   * - D11
     - high
     - CI took 1,904 s on 8 cores and 13,100 s of CPU, about 110 minutes on a 2-core
       machine against CI's limit of 120, before the logic bench and the flow.
     - Each bench's own work was cut (transient lengths and steps, the trim's cost, the runs
       that no row read), with every row, corner and sample kept (CI time note).
     - CI's printed wall and CPU time, whole and per configuration
   * - D12
     - low
     - The detector trim fitted its own law from coarse runs (0.0067 dB of law error at ss,
       over the term's 0.004 dB), while ``detector_law`` judged the pdet bench's finer runs.
     - The trim's detector runs take the pdet bench's accuracy and six levels, and the law
       and flatness rows read the trim's own fit, judged over every pairing of levels with a
       level left out of the fit. The pdet bench dropped the runs that no row then read.
     - dettrim bench, ``detector_law`` and ``detector_flatness``
   * - D13
     - medium
     - No row held the detector trim's bias code to the \|S21\| trim's held code, while the
       stability rows run at the \|S21\| trim's code + 2. A detector trim holding 10 against
       a held 9 passed every dettrim row.
     - A row holds the detector trim's held bias code at or below the \|S21\| trim's, and the
       bench prints both trims' first and held codes.
     - dettrim bench at all four corners, ``dettrim_bias_not_above_trim``
   * - D14
     - low
     - With den low the detector pair leaks over 10 nA at fast transistors and 85 C,
       through its minimum-length devices that are off.
     - None. The datasheet states 10 nA at the four corners only.
     - pdet bench, outside CI

Figures on the extracted core
-----------------------------

The repairs as they stand on the extraction, from the CI run of commit e3a0ce8 on a clean clone
(2026-12-23), which ran ``signoff run`` on signoff/antq.toml and the configurations of the drawn
cells and of the crossing:

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - id
     - figure
     - worst over the four corners
   * - R8, T2
     - ringing beyond 100 ns after the supply step, loop gates at the first step against their
       operating point
     - 2.3e-8 mV (ss_hot); ``gate_settled_ratio`` 1.00 at every corner
   * - R9
     - libngspice found by ``NGSPICE_LIBRARY`` or the loader
     - every command bench ran in CI on a clean clone
   * - R10, T1
     - ``tuning_span``
     - 317.2 MHz at ff_cold (limit 300 MHz)
   * - R11
     - ``repeat_diff_db`` of the tone bench
     - 0 dB at every corner
   * - T3
     - CI wall time per configuration
     - printed by ``make test`` with the CPU time, in the README
   * - T4
     - ``stability_re_zin`` on the extraction, ``gm_over_bound_schematic``
     - 0.89 ohm (ss_cold); 0.22 to 0.42
   * - S1
     - ``stability_re_zin`` in signoff/antq_resonators.toml
     - 0.89 ohm (ss_cold)
   * - S2
     - ``model_agreement``, with the codes of the production trim
     - 0.018 dB (ff_cold)
   * - D1, D10
     - ``rf_input_rating``, the least over 2.44, 1.9 and 5.5 GHz
     - +1.25 dBm (ff_cold), set by M1 of resonator 1; every corner in the RF input rating design
       note
   * - D2
     - the README's main command on a fresh clone with an empty HOME
     - ran and met every filter row at tt in 30 s
   * - D3, D13
     - held bias codes of the detector trim below the \|S21\| trim's
     - 2 at every corner (``dettrim_bias_not_above_trim``), within 2N = 10 of the \|S21\| search
   * - D8
     - ``crossing_trim_code``, nominal and over 10 samples (signoff/antq_crossing.toml)
     - 17 nominal, 16 to 19 over the samples (limits 20 and 27)
   * - D9
     - ``dettrim_frequency_code``, ``dettrim_midpoint_error``
     - met at every corner; 0.85 MHz (ff_cold) against 5 MHz
   * - D11
     - CI wall and CPU time on 8 cores
     - 802 s and 5,630 s (limits 1,500 s and 9,000 s)
   * - D12
     - ``detector_law`` and ``detector_flatness`` on the dettrim bench's own runs
     - 0.00054 dB (ss_hot) and 0.077 dB (ff_cold)

Planted faults
--------------

Each fault is a patch in tests/faults/ that a ``[[fault]]`` entry applies to a copy of the
project, from ``signoff run`` on 2026-12-23 (local run, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - fault
     - configuration
     - caught by, and what it moves
   * - ``c12_halves_same_orientation`` (layout)
     - antq_core
     - LVS
   * - ``port_capacitors_too_small`` (circuit)
     - antq_core
     - ``insertion_loss``
   * - ``bank_fixed_capacitor_too_small`` (circuit, moves the model)
     - antq
     - ``centre_frequency`` at all four corners, 2543 to 2693 MHz against 2410 to 2470 MHz.
       The model bench at tt on a copy with the patch applied (``signoff sim``) fits 279.4 fF
       of bank capacitance at frequency code 0 against 646.6 fF without the fault, and 676.6 fF
       at the held code (15) against 832.4 fF (code 7). The step from code 0 to 15 stays at
       397 fF, since only the fixed capacitor changed. The model still agrees with the faulty
       transistors (0.005 dB), so the row, not the model, must catch it.
   * - ``qcell_rolloff_left_out`` (circuit)
     - antq_resonators
     - not caught, a listed miss (Q-enhancement cell design note)
