Design review
=============

The first plan of ondrx24 was reviewed before any circuit was built. The review found seven faults by hand analysis with the kit's device models and the equations of "A 1.2-V 5.2-mW 20-30-GHz Wideband Receiver Front-End in 0.18-um CMOS" (Li, Kuo and Kuo), Sections II and III. Each was fixed in the plan, and no limit of the specification was eased. The table keeps each finding with the test or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The search kept a bit while the DAC with its half unit on stayed below I_REF, then dropped the half unit, so every code landed 0.5 to 1.5 LSB low (-10% at typical with the reference at 0.85).
     - High
     - The half unit is off during every comparison and on otherwise, on a base of 10.5 units, so the final code is the nearest step.
     - ``make test-fsm`` checks both edges of one step and the whole code table. Rows trim_error and trim_error_skewed.
   * - 2
     - The kit draws a 10% area sigma for every npn13G2, so a one-unit replica against Q1's eight units fails the 8% limit in about half the samples. The choke's DC resistance sat in Q1's emitter only.
     - High
     - Every mirror branch is degenerated to about 0.10 V by rppd with the choke counted in Q1's share, C_E bypasses Q1's resistor at RF, and Q_rep is 4 units powered in test mode only.
     - Row trim_error_mismatch (20 samples at each corner) and row lna_vcb at ss_cold. The trim bench prints untrimmed_error_pct.
   * - 3
     - Conversion gain at ss_hot came to 6.4 to 7.3 dB, since the trim holds I_C1 while 1/gm rises with temperature and the lossy ICR and the IF pole cost more than planned.
     - High
     - I_C1 is 0.58 mA, R_L is 500 Ω, C1 has no added cmim beyond a trim cell, and the ICR band is raised.
     - Rows conv_gain and function at ss_hot. ``make icr`` prints the gain budget of the ICR at nominal and at C and R within 10%.
   * - 4
     - With series-R coils the upper ICR mode is about 2 dB weak, so the droop reached 3.5 to 4 dB at the slow corners.
     - High
     - ``design/icr.py`` solves the network with the lossy coils, k is 0.33, Q is 4.85 and the band centre is 25 GHz.
     - Row rf_flatness at every corner. ``tests/test_icr.py`` checks the lossy network against a hand-solved case.
   * - 5
     - The quad could not be held at an LO extreme, because the LO is AC-coupled and every gate sits at V_G in an operating point. Held on, the 0.3 pF loads shorted the IF nodes at RF.
     - High
     - quad_bias has one gate return per LO phase and the test input quad_hold[1:0]. An rppd R_X in series with each quad output keeps the held-on input resistive.
     - The rfgain and noise benches hold the quad through quad_hold. rfgain prints the held-on input impedance at 24 GHz. Row rf_flatness.
   * - 6
     - Eight Nx = 1 units put 23 to 25 fF on the collector, not the planned 15 fF, so C1 cannot go below about 30 fF.
     - Medium
     - The LNA budget is 25 fF and rb + re at most 25 Ω. C1 of at least the device's own capacitance is a limit in ``design/icr.py``, and the band is tuned with L.
     - Bench collector_cap measures the collector capacitance, and ``make icr`` takes C1 from it. The extracted run follows once the core is drawn.
   * - 7
     - The sign-off run was estimated at 2.2 to 4.3 CPU-hours, over 30 minutes on 8 cores.
     - Medium
     - Only the trim and receiver benches run the comparator search, the other RF benches search four operating points, and p1db uses four short levels.
     - ``make test`` prints the time of each bench after the sign-off run.
