Design review findings
======================

The plan was reviewed before any circuit (R1-R9), again for the common-mode loop and the in+ lead
(cases 1 and 2), and the first landed channel was reviewed against the specification (R10-R15). Each
finding is listed with the case that failed, its severity, the fix, and the run that covers it. Runs are
schematic simulations made with ``signoff sim`` or by CI's ``signoff run``; the date and the corner are
given with each figure. Where a finding is still open, its row in ``signoff/pending`` says why.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Status
   * - R1
     - cap_cmim moves with the corner while the bench sensor does not: at fast, full scale against the
       drawn Cf would read about 105 %
     - serious
     - Cf is 12 units (1.44 pF drawn); the channel bench measures Cf at the corner and fs_pct uses it
     - channel bench at tt, slow, fast (cf_pf, fs_pct)
     - STATUS_R1
   * - R2
     - a track-and-hold showed AOP's settling at the pins for half of every period
     - serious
     - two-capacitor S/H: Cs samples on P2A, shares onto Ch in P1, Ch alone feeds the followers
     - channel bench: gbuf = fs_pct/fs_sh_pct within the followers' gain +-0.5 %
     - STATUS_R2
   * - R3
     - S1 seals the sense node and traps 2-3 fC; the old offset budget summed to 1.1 fF
     - serious
     - near-minimum S1 with a half-size dummy on P1AB; budget as systematic sum plus random RSS
     - offset bench, 20 mismatch samples at tt
     - STATUS_R3
   * - R4
     - the CM loop's error e appears twice in the differential output
     - serious
     - integral action: a switched-capacitor servo sets the Castello reference so that the output CM at the
       end of P2 equals VR
     - offset bench e_mv per sample; channel bench cm_err_uv
     - STATUS_R4
   * - R5
     - uneven output loads kick the CM; no sensor-open stability case
     - serious
     - AON dummy load equal to Cf's series load; loop bench covers both phases, sensor attached and open
     - loop bench pm_cm_p1, pm_cm_p2; channel bench cm_err_uv (< 50 uV asked)
     - STATUS_R5
   * - R6
     - the VCM pin supplied S2's signal charge through its resistance
     - serious
     - vref buffer drives VR with 15 pF on chip; in+ holds VR from P1E
     - channel bench with VCM through 10 kohm and 10 ohm (``--at rvcm=10``)
     - STATUS_R6
   * - R7
     - AC and noise benches with switches held had no DC operating point
     - serious
     - bench-only DC paths of 10 Gohm, far below every crossover, and Tian probes at the loop breaks
     - loop bench prints its operating point and dpm_rdc_dm/cm (margin change with the paths 10x lower)
     - STATUS_R7
   * - R8
     - switched-capacitor nodes start undefined and short benches measured the start
     - serious
     - every transient bench prints settle_uv and withholds its row figure above 100 uV over two cycles
     - settle_uv of channel, selftest, offset, linearity
     - STATUS_R8
   * - R9
     - CI time and the loop crossover needed for 0.05 % settling by P2A
     - minor
     - crossover >= 2 MHz; the nine linearity points run in one transient
     - .ci/run prints the sign-off run's duration
     - STATUS_R9
   * - R10
     - long-L inverters in the phase generator kick their outputs past the rails (b_m at VDD + 0.88 V at
       fast) and the whole-channel transients stop there
     - serious
     - delay elements that keep every node within the rails: STATUS_R10_FIX
     - phases bench overshoot_mv (< 100 mV) at every corner; every whole-channel transient runs to its end
     - STATUS_R10
   * - R11
     - the transient benches started from an operating point that the circuit does not make itself
     - serious
     - every transient bench starts with ``tran ... uic`` from a 2 us ramp of VDD and VCM, nothing preset,
       no optran, nodeset or bench-only source into an inner node
     - powerup bench: cycles until the output CM is within 1 mV of VR and the S/H within 0.1 % of full scale
     - STATUS_R11
   * - R12
     - the noise estimate's largest part was a bench artefact and the in+ hold's kT/C was missing
     - serious
     - followers and filter measured alone from noiseless sources; CM path weighted by the servo's measured
       suppression; in+ term from the generator's lead and the P1 crossover
     - noise bench (every part printed); tests/test_noise.py
     - STATUS_R12
   * - R13
     - at fast, full scale took the AOP-side NMOS cascode out of saturation (-55 mV at AOP = 0.644 V)
     - serious
     - wider cascodes, sinks at lower density, a lower VCN
     - loop bench held in P2 at VR -/+ full scale: sat_* margins and t1k_* loop gain
     - STATUS_R13
   * - R14
     - the excitation is VDD, so supply difference between the sampling instants reads as imbalance
     - serious
     - benches feed VDD through 0.5 ohm and 2 nH; 100 pF of MOS decoupling on chip
     - channel bench dsupply_ff; ``make supplytone`` (1 mV at 500.1 kHz)
     - STATUS_R14
   * - R15
     - once drawn, the loop rows would still probe a schematic copy of the core
     - serious
     - the loop breaks (INMG, VCTLN, VCTLG) are pins of core; the channel joins them, the loop bench probes them
     - loop bench instantiates core itself
     - STATUS_R15
   * - Case 1
     - the plan's CM loop had no integral action
     - serious
     - see R4; and see R11 for the start from power-up
     - powerup bench at every corner
     - STATUS_C1
   * - Case 2
     - a 3-5 ns P1E lead cannot carry in+'s sampled step and kT/C onto SNS before S1 seals it
     - serious
     - STATUS_C2_FIX
     - phases bench p1e_lead_ns; noise bench n_inp
     - STATUS_C2
