Design review findings
======================

The plan was reviewed before any circuit (R1-R9), again for the common-mode loop and the in+ lead
(cases 1 and 2), the first landed channel was reviewed against the specification (R10-R15), and the
channel with its drawn core was reviewed twice more (R16-R22, R25, R26; R23 and R24 belong to the
second range and the converter, which are not built). Each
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
     - channel bench at tt, slow, fast (cf_pf, fs_pct); linearity bench at fast
     - shown: cf_pf 1.601 / 1.457 / 1.314 pF and fs_pct 99.759 / 99.756 / 99.719 % at slow / tt / fast (sign-off run of 2026-12-23); nonlinearity 0.021 % FS at fast
   * - R2
     - a track-and-hold showed AOP's settling at the pins for half of every period
     - serious
     - two-capacitor S/H: Cs samples on P2A, shares onto Ch in P1, Ch alone feeds the followers
     - channel bench: gbuf = fs_pct/fs_sh_pct within the followers' gain +-0.5 %
     - shown: gbuf 0.9985 / 0.9985 / 0.9984 at slow / tt / fast against the followers' 0.998 (sign-off run of 2026-12-23)
   * - R3
     - S1 seals the sense node and traps 2-3 fC; the old offset budget summed to 1.1 fF
     - serious
     - near-minimum S1 with a half-size dummy on P1AB; budget as systematic sum plus random RSS
     - offset bench, 20 mismatch samples at tt
     - shown: the mismatch-off offset (channel.offset_ff) is 0.29 / 0.24 / 0.28 fF at slow / tt / fast; 20 samples at tt read 0.027 to 0.602 fF (limit +-1 fF); S1 at 2x width moves the mismatch-off offset by -0.049 fF (offset bench) and -0.050 fF (channel bench) at tt (review runs below, 2026-12-23); the mismatch-off 0.265 fF (offset bench) is above the architecture's 0.25 fF systematic target, about -0.2 fF of it the CM error term of R4
   * - R4
     - the CM loop's error e appears twice in the differential output
     - serious
     - integral action: a switched-capacitor servo sets the Castello reference so that the output CM at the
       end of P2 equals VR
     - offset bench e_mv per sample; channel bench cm_err_uv
     - missed: 5 mV in series with the CM reference moves the mismatch-off offset by -1.106 fF against < 0.05 fF (review runs below, 2026-12-23), and by -1.104 fF (0.041 to -1.063 fF, e_mv -2.76 to -7.69, offset bench on the schematic, tt, read at cycle 28, make variants, 2026-12-24) once the servo samples on P2A: AON = 2(VR + e) - AOP, so e reads as 2e differential, 0.22 fF per mV; the servo OTA is not auto-zeroed (R22; pending review_r4)
   * - R5
     - uneven output loads kick the CM; no sensor-open stability case
     - serious
     - AON dummy load equal to Cf's series load; loop bench covers both phases, sensor attached and open
     - loop bench pm_cm_p1, pm_cm_p2; channel bench cm_err_uv (< 50 uV asked)
     - open: pm_cm_p1 and pm_cm_p2 met at every corner and crossing in both sensor states; cm_err_uv at P2A is -504 / -990 / -949 uV at slow / tt / fast on the schematic and +3793 / +4540 / +5802 uV on the extracted core with Cx 166 fF (channel bench, CI of 5700da7, 2026-12-23), -910 / -1302 / -1687 uV with Cx 500 fF (CI of 9d27927, 2026-12-24) and -920 / -1321 / -1706 uV (CI of 402211c); with the servo on P2A (R16) -1484 uV at tt (channel bench) and -0.97 / -1.48 / -1.91 mV at slow / tt / fast (powerup bench, 2026-12-24), against < 50 uV (pending review_r5)
   * - R6
     - the VCM pin supplied S2's signal charge through its resistance
     - serious
     - vref buffer drives VR with 15 pF on chip; in+ holds VR from P1E
     - channel bench with VCM through 10 kohm and 10 ohm (``--at rvcm=10``)
     - shown at tt: fs_pct 99.754 % with VCM through 10 ohm against 99.756 % through 10 kohm (2026-12-23)
   * - R7
     - AC and noise benches with switches held had no DC operating point
     - serious
     - bench-only DC paths of 10 Gohm, far below every crossover, and Tian probes at the loop breaks
     - loop bench prints its operating point and dpm_rdc_dm/cm (margin change with the paths 10x lower)
     - shown at tt: the loop bench finds VCTL = 0.8325 V and AOP = SNS = 1.2001 V in held P1; the channel's transient at +100 fF reads VCTL = 0.8325 V and AOP = SNS = 1.2001 V at the end of P1, with AON 21.6 mV below the held bench's (which holds no imbalance); dpm_rdc 0.0002 / 0.0005 deg
   * - R8
     - switched-capacitor nodes start undefined and short benches measured the start
     - serious
     - every transient bench prints settle_uv and withholds its row figure above 100 uV over two cycles
     - settle_uv of channel, selftest, offset, linearity
     - partly met: settle_uv printed by every transient bench (figure withheld above 100 uV); every run starts from 0 V on every node (R11); with the CM node VB started at VDD (.ic) the offset at the bench's cycle-46 read moves by -0.044 fF against 0.02 fF (missed; within 0.02 fF about three cycles later), linearity by +0.0067 % FS against 0.02 % FS (met) (review runs below, 2026-12-23); with the faster CM loop (R21) and reads at cycle 28 the offset moves by -0.087 fF (0.404 to 0.317 fF, offset bench, tt, extracted core, make variants, 2026-12-24): the S/H has settled (settle_uv 15.5 uV) but the pins lag it through the output filter's 5 us pole; read at cycle 24 the figure was withheld (settle_uv 521 uV) (pending review_r8)
   * - R9
     - CI time and the loop crossover needed for 0.05 % settling by P2A
     - minor
     - crossover >= 2 MHz; the nine linearity points run in one transient
     - .ci/run prints the sign-off run's duration
     - the sign-off run of 2026-12-23 took 4183 s on 8 cores (a clean clone; the linearity bench then still had the 30-minute default and timed out) (.ci/run prints it); above the 30-minute aim (pending ci_time)
   * - R10
     - long-L inverters in the phase generator kick their outputs past the rails (b_m at VDD + 0.88 V at
       fast) and the whole-channel transients stop there
     - serious
     - delay elements that keep every node within the rails: rppd x cap_cmim delays read by Schmitt triggers, every L <= 0.45 um, the slow DL node sharpened by two inverters first
     - phases bench overshoot_mv (< 100 mV) at every corner; every whole-channel transient runs to its end
     - shown: overshoot_mv 62 / 62 / 68 mV at slow / tt / fast (sign-off run) and 56-67 mV at the five crossings (phases bench); every whole-channel transient of the sign-off run and of the linearity run ran to its end (2026-12-23, schematic core). With the extracted core, runs at slow stopped 4 ns after a CLK fall (CI of 904101e and 20d03e1), where a minimum TG fought an equal keeper in the P1E and P1A output stages; those keepers are gone and a2, b1 carry 30 fF (doc/design-notes.md): overshoot_mv 81 / 77 / 67 mV at slow / tt / fast (sign-off run of 5700da7, CI of 2026-12-23), and every transient of the sign-off run of 5700da7 (CI, 2026-12-23) ran to its end
   * - R11
     - the transient benches started from an operating point that the circuit does not make itself
     - serious
     - every transient bench starts with ``tran ... uic`` from a 2 us ramp of VDD and VCM, nothing preset,
       no optran, nodeset or bench-only source into an inner node
     - powerup bench: cycles until the output CM is within 1 mV of VR and the S/H within 0.1 % of full scale
     - shown: from a bare ramp (benches/powerup.sp, make powerup) the CM error settles within 0.1 mV of its final value by cycle 30 / 31 / 31 and the S/H within 0.1 % by cycle 30 / 30 / 31 at slow / tt / fast; the CM is within 1 mV of VR from cycle 24 (slow) and 36 (fast), and settles at -1.01 mV at tt (R5); the benches read at cycle 46 with nothing preset; on the extracted core (``make powerup`` on 5700da7, 2026-12-23) the CM error settles within 0.1 mV of its final value by cycle 28 / 28 / 29 and the S/H within 0.1 % by cycle 29 / 29 / 29 at slow / tt / fast; the CM is within 1 mV of VR from cycle 31 at slow and settles at -1.78 / -2.67 mV at tt / fast (R5)
   * - R12
     - the noise estimate's largest part was a bench artefact and the in+ hold's kT/C was missing
     - serious
     - followers and filter measured alone from noiseless sources; CM path weighted by the servo's measured
       suppression; in+ term from the generator's lead and the P1 crossover
     - noise bench (every part printed); tests/test_noise.py
     - shown: in_noise_af 9.86 / 9.78 / 9.78 aF at slow / tt / fast (dr_db 77.1-77.2 dB, stretch 12 aF met), parts at tt n_p2 5.02, n_p1 7.53, n_inp 0.0015, n_sh 1.28, n_cm 3.27 (the servo's own amplifier 3.24), n_buf 1.21 aF (sign-off run of 2026-12-23, estimate); each new term has a known-answer test
   * - R13
     - at fast, full scale took the AOP-side NMOS cascode out of saturation (-55 mV at AOP = 0.644 V)
     - serious
     - wider cascodes, sinks at lower density, a lower VCN
     - loop bench held in P2 at VR -/+ full scale: sat_* margins and t1k_* loop gain
     - shown: the worst saturation margin is 62-105 mV at tt, slow, fast and 70-100 mV at the crossings (loop bench, held P2 at VR -/+ full scale); t1k at the ends within 1.4 dB of mid at tt and slow, 3.9-4.8 dB at fast; nonlinearity 0.016 / 0.014 / 0.021 % FS at tt / slow / fast (linearity bench alone, 2026-12-23); on the extracted core, once the loop bench's shunts were raised to 1e14 (at 1e12 they set the held state: mid point AOP 1.361 V, margin -111.6 mV at fast in the CI of 5700da7), 61.9 / 75.5 / 100.5 mV at slow / tt / fast and 69.1-99.7 mV at the five crossings (signoff sim loop, 2026-12-23; doc/crossings.md); nonlinearity on the extracted core 0.0075 / 0.0078 / 0.0073 % FS at tt / slow / fast (CI of 5700da7)
   * - R14
     - the excitation is VDD, so supply difference between the sampling instants reads as imbalance
     - serious
     - benches feed VDD through 0.5 ohm and 2 nH; 100 pF of MOS decoupling on chip
     - channel bench dsupply_ff; ``make supplytone`` (1 mV at 500.1 kHz)
     - shown: dsupply_ff 0.021 / 0.029 / 0.027 fF at slow / tt / fast (sign-off run); tone_ff 1.365 fF peak at 100 Hz for 1 mV peak of ripple at 500.1 kHz at tt (make supplytone, review runs below, 2026-12-23)
   * - R15
     - once drawn, the loop rows would still probe a schematic copy of the core
     - serious
     - the loop breaks (INMG, VCTLN, VCTLG) are pins of core; the channel joins them, the loop bench probes them
     - loop bench instantiates core itself; coreloop bench (signoff/core.toml) holds the drawn core alone
     - closed on the extracted core (2026-12-23): loop bench at tt/slow/fast, pm_dm_p1 58.86-60.35, pm_dm_p2
       88.75-89.58, pm_cm_p1 69.90-71.43, pm_cm_p2 89.95-90.20 deg; coreloop pm_dm_p2 85.89-86.71 deg, reset
       phase with the sensor open 58.33-59.78 deg (``signoff sim``, extracted core with joined fingers)
   * - R16
     - the CM servo sampled at P2's fall while the S/H samples at P2A's, so the servo held the CM at an
       instant that the S/H never sees
     - serious
     - the servo's bottom-plate switches B1 take P2A/P2AB (cmfb and core gain the two pins)
     - channel bench cm_err_uv at tt, slow, fast; powerup bench (final CM error at P2A)
     - fix made, bound missed: the CM error at P2A settles at -1.48 / -0.97 / -1.91 mV at tt / slow / fast
       (powerup bench, +100 fF, extracted core, 2026-12-24) and the channel bench reads cm_err_uv -1484 uV
       at tt, against < 50 uV (-1321 uV before, CI of 402211c): the edge was not the cause; what is left is
       the servo OTA's offset and the clock charge on its sampling plates (R22; pending review_r5)
   * - R17
     - the sensor-open benches kept the sensor's 2 pF at SNS and the top level had no pad
     - serious
     - cells/snspad.spice: the kit's analog pad's ESD diodes and clamp drains (simulated from the kit's
       cdl netlist), pad metal and bond wire as capacitors, 0.35 pF; the benches put the sensor's 2 pF
       with the sensor, and the open case is the pad alone
     - loop and coreloop benches, sensor open, at tt, slow, fast and the crossings; self-test bench
     - shown at tt / slow / fast (loop bench, extracted core, 2026-12-24): pm_dm_p1 open 75.5 / 75.4 /
       74.7 deg at 15.8 / 13.5 / 19.1 MHz, pm_cm_p1 open 68.9 / 70.8 / 65.9 deg; coreloop pm_dm_p1_s0
       74.9 / 75.8 / 73.7 deg; the crossings in doc/crossings.md. The pad's devices leak 0.17 nA (tt) to
       3.6 nA (fast) at 1.2 V, which the model leaves out (doc/design-notes.md)
   * - R18
     - the tester judged a die with its sensor attached by the channel's offset limit
     - moderate
     - limits per sensor state in peacap/tester_limits.toml: pins open, gain within 3 % and offset within
       1 fF; sensor attached, gain within 3 % and the sum within +-40 fF, named as the self-test's headroom
     - tests/test_tester.py on tests/cases/tester_dies.csv, with attached dies from
       benches/selftest_attached.sp (``make tester-cases``)
     - shown (commit 4d3646d, reads at cycles 30 and 56, extracted core, 2026-12-24): +10 fF attached
       passes with gain errors 0.140 / 0.474 % and sums 9.44 / 11.42 fF at slow / fast; +55 fF fails on
       headroom with sums 49.44 / 60.10 fF; the sum is referred to the drawn Cf, so it scales with the
       capacitor corner (0.90x at slow, 1.09x at fast)
   * - R19
     - the noise row's worst corner was never run, and the servo's sampled kT/C and its OTA's aliased
       white noise were missing
     - moderate
     - two terms in peacap/noise.py, each with known-answer tests (tests/test_noise.py): n_srv_ktc (Cx and
       the Castello capacitors from the netlist) and n_srv_ota (the OTA's white density from .noise, its
       gm from the operating point); the noise bench runs at the crossings (make crossings)
     - noise bench at tt, slow, fast and the five crossings, parts printed per corner
     - shown (estimate, extracted core, commit 3478365, 2026-12-24): in_noise_af 10.27 / 10.48 / 10.11 aF
       at tt / slow / fast with n_srv_ktc 1.26 / 1.28 / 1.23 and n_srv_ota 0.61 aF; 7.89-13.21 aF at the
       crossings, the most at slow_hot (3.0 V, 105 C), within the 20 aF row; the 12 aF stretch row is missed
       at slow_hot only (doc/crossings.md)
   * - R20
     - an open test pin left a NAND gate floating
     - moderate
     - a long NMOS pull-down on TSTP and TSTN (W/L 0.3/40 um, gate on VDD, 2.5 uA at VDD at tt)
     - benches/testpins.sp (``make testpins``): one die with both pins open beside one with both held low
     - shown at tt (commit f71609d, read at cycle 30, extracted core, 2026-12-24): S/H -3.7313 mV and pins
       -3.5262 mV in both, differences 0 and 0.001 uV; the open pins rose to 23.7 mV at most during the
       supply ramp; the drivers draw 16.9 uA with the pins low or open
   * - R21
     - the CM loop rang for about 35 cycles after power-up, so every transient read at cycle 46
     - serious
     - Castello refresh capacitors 1.6 pF (memory about 0.16) and servo Ci 4 pF (gain 0.25): the error
       follows z^2 - 1.16 z + 0.37, poles at a radius of 0.61; every transient reads at cycle 28, where
       the CM has settled from either start of VB (R8)
     - powerup bench (make powerup, make crossings): cm_read_cycles, the cycle from which the CM error
       stays within 91 uV (0.02 fF) of its final value
     - shown: cm_read_cycles 18 / 18 / 18 at tt / slow / fast from a bare ramp and 21 / 21 / 21 with VB
       started at VDD, 18-19 at the five crossings from a bare ramp (make powerup's and make crossings'
       runs, 2026-12-24, extracted core; doc/crossings.md)
   * - R22
     - the servo OTA had no free phase for an auto-zero, and the clock charge on its sampling plates alone
       makes about 1 mV of e
     - serious
     - not made: an auto-zero of the servo OTA in P2 (SZ joins its output to the plates' node X, a
       cascoded OTA, the held VBH buffered to VB) was run on the schematic and the drawn core: R4's 5 mV
       moved e by +0.11 mV (-5.0 mV on the landed servo), but the drawn core's clock coupling into X gave
       e -2.88 mV and offset -0.197 fF at tt, and its loop, self-test and crossing runs were not made, so
       it is not in the circuit (doc/design-notes.md, Common-mode loop)
     - offset bench e_mv over 20 samples; review variant R4
     - open (pending review_r4, review_r5)
   * - R25
     - with the Castello's memory of 0.3 no servo gain settles the CM loop in 12 cycles
     - moderate
     - memory and gain chosen together (R21's fix); the bound is 20 cycles to 91 uV and the reads at cycle
       28
     - powerup bench at every corner, both VB starts
     - shown with R21
   * - R26
     - the benches needed about 2.5 times CI's CPU
     - serious
     - reads at cycle 28, the S/H's memory 1/2 (Ch = Cs, so a linearity point needs its 20 cycles and no
       more), the decoupling's channel resistance in series (CPU a cycle -12 to -18 %), trap
       integration in the channel and linearity benches (about a third fewer time points); the cascode
       fault aimed at the loop bench
     - .ci/run prints the sign-off time; doc/design-notes.md gives the CPU budget
     - open (pending ci_time): the sign-off runs took 41.6 min in the clean-clone CI of 873233e (SIGNOFF
       PASS for both; spec group 1781 s, faults 700 s); the spec group alone fills the 30 minutes
       (14456 run-seconds; doc/design-notes.md, CPU budget)
   * - Doc 1
     - the results tables gave the sign-off corners' worst noise, 10.49 aF, and the stretch as met
     - minor
     - a sentence beside each gives 13.205 aF at slow_hot, missing the 12 aF stretch
     - noise crossing runs (doc/crossings.md)
     - fixed: README.md, doc/datasheet.md
   * - Case 1
     - the plan's CM loop had no integral action
     - serious
     - see R4; and see R11 for the start from power-up
     - powerup bench at every corner
     - closed on the schematic: the integral action is in the circuit and the power-up runs (R11) show the channel reaching its state by itself at every corner
   * - Case 2
     - a 3-5 ns P1E lead cannot carry in+'s sampled step and kT/C onto SNS before S1 seals it
     - serious
     - a falling-edge-only delay DL before P1A: P1E falls with CLK, P1A and P1 about 0.2 us later
     - phases bench p1e_lead_ns; noise bench n_inp
     - shown: p1e_lead_ns 253 / 212 / 177 at slow / tt / fast and 165-274 at the crossings (>= 150 ns, five time constants of the 5.4-6.2 MHz P1 loop); the in+ term of the noise estimate falls to about 0.001 aF

Review runs of 2026-12-23 (schematic, tt)
-----------------------------------------

Run with ``signoff sim`` at the typical corner on the schematic (no block is drawn), each transient 46
cycles from power-up as every bench; mismatch off (``--samples 0``). The variants are patches under
``tests/variants/`` that ``make variants`` (offset bench; ``VARIANT_BENCHES=channel`` for the channel
bench) and ``make variants-linearity`` apply to copies of the tree under ``build/variants``; cells/ and
benches/ stay as they are. Offsets are input-referred, in fF.

- **R14, supply tone.** ``make supplytone`` (``signoff sim benches/sweeps.toml supplytone --corner tt``):
  tone_ff = 1.365 fF peak at 100 Hz for 1 mV peak of ripple at 500.1 kHz. The four ripple phases read
  0.531 / 1.598 / -0.007 / -1.078 fF at 0 / 90 / 180 / 270 deg; their mean, 0.261 fF, is the channel's
  offset without ripple (0.265 below). R14's estimate, 0.76 fF per mV of supply difference between the
  sampling instants, is about 1.5 fF for 1 mV peak: the same order. There is no limit on this figure; it is
  a datasheet figure.
- **R3, S1 injection term.** Offset bench (``make variant-base``, ``make variant-s1_2x``): 0.2647 fF with S1
  at its drawn 1.2 um (dummy 0.6 um), 0.2162 fF with S1 at 2.4 um and its dummy at 1.2 um
  (``tests/variants/s1_2x.patch``): -0.0485 fF. Channel bench (the same targets with
  ``VARIANT_BENCHES=channel``): offset_ff 0.2354 and 0.1855 fF, -0.0500 fF (fs_pct 99.756 / 99.754 %). If
  S1's residual charge grows with its width, the drawn S1 with its dummy contributes about -0.05 fF, within
  the 0.15 fF that the architecture gives it.
- **R4, 5 mV in series with the CM reference** (``tests/variants/cm_ref_5mv.patch``: 5 mV between VR and the
  servo OTA's reference gate XMA). Offset bench: -0.8413 fF against 0.2647 fF, a move of -1.106 fF; the
  review asks for less than 0.05 fF: **missed** by about 22x. e_mv moved from -0.89 to -5.89 mV; AOP at
  P2A stayed at 1.1976 V while AON moved from 1.2001 to 1.1901 V. doc/design-notes.md gives the cause.
- **R8, CM node started at VDD** (``tests/variants/vb_start_vdd.patch``: ``.ic`` on xdut.xcore.xcm.vb at
  VDD). While the supply is still at 0 V the preset does not hold: VB enters the first clock at 1.93 V
  against 1.04 V from the 0 V start (settled 0.843 V). Offset bench: 0.2209 fF against 0.2647 fF, -0.044
  fF against the review's 0.02 fF: **missed** at the bench's read; with both starts run to 100 cycles the
  difference falls under 0.02 fF about three cycles later, and both settle at 0.268 fF. Linearity
  (``make variants-linearity``): inl_pct_fs 0.0231 % FS (settle_uv 98.6 uV) against 0.0164 % FS from the
  0 V start (``signoff sim signoff/peacap.toml linearity --corner tt,slow,fast``, the same cells, 2026-12-23):
  +0.0067 % FS against 0.02 % FS: **met**. doc/design-notes.md gives the cause and the longer runs.

Extracted-core runs of 2026-12-23 (tt unless named)
---------------------------------------------------

The core drawn by ``layout/core.py``, extracted by Magic (capacitance only) with its fingers joined
(``peacap/fingers.py``), inside the schematic of every other block; ``signoff sim`` one bench at a time.

- **coreloop** (``signoff sim signoff/core.toml coreloop --corner tt,slow,fast``): pm_dm_p2 86.44 / 85.89 /
  86.71 deg, reset phase with the sensor open (pm_dm_p1_s0) 59.18 / 59.78 / 58.33 deg at tt / slow / fast.
- **loop** (``signoff sim signoff/peacap.toml loop --corner tt,slow,fast``): pm_dm_p1 58.86-60.35,
  pm_dm_p2 88.75-89.58, pm_cm_p1 69.90-71.43, pm_cm_p2 89.95-90.20, pm_vref 87.41-87.72 deg.
- **channel**, first layout, fingers joined without pre_layout=0: fs_pct 97.40 % (Magic's 2.75 fF a unit
  beyond each MIM plate, alike on every unit), offset_ff 1.97 fF, cm_err_uv +7032 (R5, R4).
- **offset, mismatch off** (``--samples 0``): attempt 1 (pre_layout=0 restored) 1.65 fF, e_mv 3.89, AOP at
  P2A 3.6 mV below VR; attempt 2 (the quiet nets SNS, INP, INMG, X, XPB, XNB, XPT, XNT keep a free track
  level and riser slot on each side) 0.89 fF, e_mv 1.44, AOP 2.6 mV below VR; the schematic read 0.265 fF.
  With couplings of the core split into capacitors to VSS (the offset deck run by hand, not a layout):
  those of XPB and XNB alone bring it to 0.24 fF (e_mv -1.49); the other groups leave 0.75-0.96 fF
  (doc/design-notes.md). Attempt 3 (Cx drawn right above its switches, XPB/XNB tracks 19 and 24 um)
  0.895 fF, e_mv +1.49: the couplings that matter are the 0.55 fF from XPB/XNB to the clocks at the servo's
  switches (split alone: 0.178 fF). Attempt 4 (Cx 500 fF from 166 fF, cells/cmfb.spice and the layout)
  0.430 fF, e_mv -0.58; the 20 mismatch samples (``signoff sim signoff/peacap.toml offset --corner tt``,
  2026-12-23) 0.057 to 0.739 fF, all within the limit; the offset row left the pending list.
- **noise** (``signoff sim signoff/peacap.toml noise --corner tt``): 10.03 aF, dynamic range 76.96 dB
  (estimate from .noise plus sampled kT/C).
- **CI of 5700da7** (clean clone, 2026-12-23; phase generator without the P1E/P1A keepers): every transient
  ran to its end; fs_pct 98.35 / 98.23 / 98.07 % and offset_ff (mismatch off) 0.93 / 0.89 / 0.87 fF at
  slow / tt / fast; selftest_gain 0.052-0.078 %; nonlinearity 0.0073-0.0078 % FS; supply 346.1 uA; the
  20 offset samples 0.585 to 1.311 fF (6 above 1 fF); the Ct- fault and the phases fault caught.
- **CI of 9d27927** (clean clone, 2026-12-24; Cx 500 fF, the model bench): every row of both configurations
  met; offset 20 samples 0.057 to 0.739 fF; offset_ff (mismatch off) 0.432 / 0.431 / 0.433 fF, fs_pct
  98.86 / 98.81 / 98.73 %, selftest_gain 0.68-0.83 %, nonlinearity 0.0049-0.0057 % FS, thd -93.0 / -91.0 /
  -82.2 dBc and model_agreement +0.25 / +0.09 / -0.01 % at slow / tt / fast; supply 346.1 uA; noise
  9.97 aF (estimate); the planted faults as the README gives them.
- **CI of 402211c** (clean clone, 2026-12-24; steps of up to 10 ns, self-test and channel benches in one run
  each): every row of both configurations met, SIGNOFF OPEN for peacap (the cascode-bias fault crashed at
  slow and stood on the pending list); offset 20 samples 0.056 to 0.739 fF; offset_ff (mismatch off, now
  with -dC read 28 cycles after the step) 0.495 / 0.457 / 0.444 fF, fs_pct 98.80 / 98.79 / 98.71 %,
  selftest_gain 0.68 / 0.75 / 0.83 %, nonlinearity 0.0040-0.0063 % FS, cm_err_uv -920 / -1321 / -1706,
  thd -93.0 / -91.0 / -82.2 dBc and model_agreement +0.25 / +0.09 / -0.01 % at slow / tt / fast; sign-off
  runs 5051 s.
- **CI of 306726a** (clean clone, 2026-12-24; the model bench retries a failed held-P2 level from its
  neighbour's operating point): the same table as 402211c; SIGNOFF PASS for core and peacap, the three
  planted faults caught (cascode-bias fault thd -64.3 / -40.4 / -39.3 dBc at slow / tt / fast; Ct- fault
  selftest_gain -99.9 %); sign-off runs 4506 s.
