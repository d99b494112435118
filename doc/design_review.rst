Design review findings
======================

These findings on the plan came from hand calculation and small nodal models made before any
circuit was designed. R1 to R7 came first, and S1 and S2 from a later reading of the plan. Each is
a failing case, with the fix the design carries and the test or run that checks it.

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
     - The fixed bank capacitor is set so that the trimmed midpoint sits at 2.44 GHz near code
       7.5 at tt, which leaves codes both ways for the capacitor corners.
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
       decoupling, with all their wiring) and the J-inverter, and the stability bench runs on
       ``antq_resonators``. The layout script must draw and extract ``antq_resonators`` as a
       cell of its own, and the stability bench must run on that extraction.
     - stability bench on the schematic now; the layout part is on the pending list
   * - S2
     - high
     - A model that trims itself stops at its own code, where its error against the
       transistors can read 0.4 dB while the error at the production codes is 0.6 dB, and its
       trim does not run at 27 C and 1.2 V.
     - The model bench must take the codes from the production trim of the transistor filter
       at 27 C and 1.2 V, and compare model and transistors at those codes at the corner's
       supply and temperature.
     - model bench, not built yet (on the pending list)
