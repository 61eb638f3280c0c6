* Non-overlapping phase generator

.subckt phases VDD VSS CLK P1E P1EB P1A P1AB P1 P1B P2 P2B P2A P2AB EX EXB
* End of P1: P1E falls with CLK, P1A after DL (~0.2 us, so the P1 loop settles after in+ is sampled),
* P1 after DA, then P2 and P2A after DB once the P1 pin is down. End of P2: P2A falls with CLK, P2 after
* DB, and the P1 family rises together once the P2 pin is down (DL's capacitor is reset by a wide NMOS).
* Each delay is an rppd resistor charging a cap_cmim, read by a Schmitt trigger, so no long-L gate meets a
* fast edge (R10). In the NAND stacks the input that switches last sits next to the output, so no inner
* node is left floating at a rail.

* Buffer the clock
XMI1P ck_b CLK VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1    $ small: 5 ns input edges, limits shoot-through
XMI1N ck_b CLK VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1   $ small: 5 ns input edges, limits shoot-through
XMI2P ck ck_b VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1     $ restores ck for NOR2
XMI2N ck ck_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1    $ restores ck for NOR2
XCWCLK CLK VSS cparasitic c=10f                              $ wire estimate: CLK pin to the input inverter

* Gate the P1 branch: a = not(ck_b or P2 pin), P1 starts only once P2 is down
XMN1PA n1s ck_b VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1   $ series PMOS, 2x for the stack
XMN1PB a P2 n1s VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1       $ series PMOS, feedback from the P2 pin
XMN1NA a ck_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $ minimum: drives DL's switches and a NAND
XMN1NB a P2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1      $ minimum
XCWA a VSS cparasitic c=5f                                     $ wire estimate
XCWN1 n1s VSS cparasitic c=3f                                  $ wire estimate; holds n1s within the rails when both PMOS are off

* Gate the P2 branch: b = not(ck or P1 pin), P2 starts only once P1 is down
XMN2PA n2s ck VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1     $ series PMOS, 2x for the stack
XMN2PB b P1 n2s VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1       $ series PMOS, feedback from the P1 pin
XMN2NA b ck VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1      $ minimum
XMN2NB b P1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1      $ minimum
XCWB b VSS cparasitic c=5f                                     $ wire estimate
XCWN2 n2s VSS cparasitic c=3f                                  $ wire estimate; holds n2s within the rails when both PMOS are off

* Delay the fall of a by ~0.2 us (DL, sets p1e_lead): a low -> xl charges through RL
XDLP xr a VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1         $ switch: on-resistance << RL
XRL xr xl VSS rppd w=0.5u l=390u b=0                          $ ~203 kohm (780 sq): with CL, p1e_lead >= 0.15 us at fast and cold
XCL xl VSS cap_cmim w=32u l=32u                               $ ~1.5 pF: the inverter trips near VDD/2, so RL*CL ~ 0.3 us; 2.6 uA average
XDLN xl a VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1          $ wide: resets CL in ~2 ns when a rises (P2->P1 gap)
* Sharpen xl with two inverters first: a Schmitt trigger read the 0.2 us RC node directly and the
* simulator stopped at its trip about once in 20-100 cycles ('timestep too small'); fed from xq2 it ran
* 200 cycles clean at fast and cold with 5 ns steps (doc/design-notes.md)
XIA1P xq1 xl VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1      $ first inverter: the only gate that sees the slow node
XIA1N xq1 xl VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1     $
XIA2P xq2 xq1 VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $ second inverter: a few-ns edge into the trigger
XIA2N xq2 xq1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $
XCQ1 xq1 VSS cap_cmim w=4.5u l=4.5u                           $ 33 fF: in the step control while xq1 slews
XCQ2 xq2 VSS cap_cmim w=4.5u l=4.5u                           $ 33 fF

* Read xq2 (Schmitt trigger, thresholds ~0.6 / 0.4 VDD), buffer: a_d = a, fall delayed
XSLP1 slp xq2 VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1      $ input stack; equal to XSLPF: low threshold ~0.4 VDD
XSLP2 sl_q xq2 slp VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1      $ input stack
XSLN2 sl_q xq2 sln VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1     $ input stack
XSLN1 sln xq2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1     $ input stack; equal to XSLNF: high threshold ~0.6 VDD
XSLPF slp sl_q VSS VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $ hysteresis feedback
XSLNF sln sl_q VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $ hysteresis feedback
XCWSL1 sl_q VSS cap_cmim w=4.5u l=4.5u                             $ 33 fF on each trigger node: as capacitor elements they let
XCWSL2 slp VSS cap_cmim w=4.5u l=4.5u                              $ the step control follow the snap (with 2-5 fF of wire the
XCWSL3 sln VSS cap_cmim w=4.5u l=4.5u                              $ runs stopped there without chgtol=1e-16)
XBL1P sl_n sl_q VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1   $ buffer: the gates downstream kick a strong inverter, not the trigger
XBL1N sl_n sl_q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1  $
XBL2P a_d sl_n VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1    $ drives two NANDs and the next stage
XBL2N a_d sl_n VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1   $

* Delay a_d by ~5 ns (DA, sets p1a_lead): inverter, RA into CA, Schmitt trigger -> a2
XDAP da_r a_d VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $ drives RA; on-resistance << RA
XDAN da_r a_d VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $ drives RA
XCWDA da_r VSS cparasitic c=3f                                 $ wire estimate; damps the inverter's Miller kick from a_d's fast edge
XRA da_r da_c VSS rppd w=0.5u l=40u b=0                       $ ~21 kohm (80 sq): RA*CA ~ 3 ns, p1a_lead ~ 5 ns
XCA da_c VSS cap_cmim w=10u l=10u                             $ ~150 fF
XSAP1 sap da_c VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1    $ Schmitt trigger as in DL
XSAP2 sa_q da_c sap VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $
XSAN2 sa_q da_c san VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $
XSAN1 san da_c VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
XSAPF sap sa_q VSS VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1      $ hysteresis feedback
XSANF san sa_q VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1     $ hysteresis feedback
XCWSA1 sa_q VSS cap_cmim w=4.5u l=4.5u                                $ as in DL
XCWSA2 sap VSS cap_cmim w=4.5u l=4.5u                               $
XCWSA3 san VSS cap_cmim w=4.5u l=4.5u                               $
XBA1P sa_n sa_q VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1   $ buffer: the gates downstream kick a strong inverter, not the trigger
XBA1N sa_n sa_q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1  $
XBA2P a2 sa_n VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1     $ drives two NANDs and the next stage
XBA2N a2 sa_n VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1    $
XCA2 a2 VSS cap_cmim w=4.5u l=4.5u                            $ ~30 fF: holds a2 within 100 mV of the rails against the NANDs' Miller kick

* Delay b by ~7 ns (DB, sets p2a_lead and the P1->P2 gap): b1 = b delayed
XDBP db_r b VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1       $ drives RB; on-resistance << RB
XDBN db_r b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1      $ drives RB
XCWDB db_r VSS cparasitic c=3f                                 $ wire estimate; damps the inverter's Miller kick from b's edge
XRB db_r db_c VSS rppd w=0.5u l=63u b=0                       $ ~33 kohm (126 sq): RB*CB ~ 5 ns, p2a_lead ~ 7.5 ns
XCB db_c VSS cap_cmim w=10u l=10u                             $ ~150 fF
XSBP1 sbp db_c VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1    $ Schmitt trigger as in DL
XSBP2 sb_q db_c sbp VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $
XSBN2 sb_q db_c sbn VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $
XSBN1 sbn db_c VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
XSBPF sbp sb_q VSS VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1      $ hysteresis feedback
XSBNF sbn sb_q VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1     $ hysteresis feedback
XCWSB1 sb_q VSS cap_cmim w=4.5u l=4.5u                                $ as in DL
XCWSB2 sbp VSS cap_cmim w=4.5u l=4.5u                               $
XCWSB3 sbn VSS cap_cmim w=4.5u l=4.5u                               $
XBB1P sb_n sb_q VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1   $ buffer: the gates downstream kick a strong inverter, not the trigger
XBB1N sb_n sb_q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1  $
XBB2P b1 sb_n VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1     $ drives two NANDs and the next stage
XBB2N b1 sb_n VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1    $
XCB1 b1 VSS cap_cmim w=4.5u l=4.5u                            $ ~30 fF: as a2's

* Decode the drive nodes s = not(phase)
* P1E: s_e = nand(a, a2): falls with a, rises with a2
XGEPA s_e a VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1       $ drives a small (30 fF) output stage
XGEPB s_e a2 VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1      $
XGENA s_e a2 gen VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1     $ series pair, 2x minimum; a2 (falls last) on top: gen never floats at VSS
XGENB gen a VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1      $
* P1A: s_a = nand(a_d, a2): falls with a_d, rises with a2
XGAPA s_a a_d VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $ same as P1E's gate: equal delay
XGAPB s_a a2 VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1      $
XGANA s_a a2 gan VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1     $ a2 (falls last) on top
XGANB gan a_d VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1    $
* P1: s_1 = not(a2)
XG1P s_1 a2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1       $ drives the 250 fF output stage
XG1N s_1 a2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1      $
* P2A: s_2a = nand(b, b1): falls with b, rises with b1
XG2APA s_2a b VDD VDD sg13_hv_pmos w=0.8u l=0.4u ng=1 m=1     $ drives the 120 fF output stage
XG2APB s_2a b1 VDD VDD sg13_hv_pmos w=0.8u l=0.4u ng=1 m=1    $
XG2ANA s_2a b1 g2an VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1  $ series pair; b1 (falls last) on top
XG2ANB g2an b VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1    $
* P2: s_2 = not(b1)
XG2P s_2 b1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1       $ drives the 250 fF output stage
XG2N s_2 b1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1      $

* Latch EX: cross-coupled inverters exq/exn, set by the P2 pin, reset by the P1A pin (ratioed)
XLS exn P2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1       $ set: 2x wider NMOS against a minimum PMOS; no stack
XLR exq P1A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1      $ reset: overpowers XLQP
XLXP exn exq VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1      $ weak: loses to XLS
XLXN exn exq VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1     $ minimum
XLQP exq exn VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1      $ weak: loses to XLR
XLQN exq exn VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1     $ minimum
XGXP s_x exq VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1      $ drives the EX output stage
XGXN s_x exq VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1     $

* Drive the pins: s -> TG -> t -> X ; s -> inverter -> c -> XB ; weak keeper pair t<->c where the TG is
* twice the keeper (P1, P2, P2A, EX). P1E and P1A have none: there a minimum TG against an equal keeper
* made a slow tug-of-war and snap at every edge, where long runs at slow stopped ('timestep too small')
* P1E / P1EB (30 fF each)
XOETN s_e VDD t_e VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $ always-on TG: matches the inverter's delay
XOETP s_e VSS t_e VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1     $
XOECP c_e s_e VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $ complement-side inverter
XOECN c_e s_e VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $
XOEXP P1E t_e VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $ 30 fF load: ~1 ns edges
XOEXN P1E t_e VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $
XOEBP P1EB c_e VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1    $ equal to the true side
XOEBN P1EB c_e VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
* P1A / P1AB (30 fF each)
XOATN s_a VDD t_a VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $ always-on TG
XOATP s_a VSS t_a VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1     $
XOACP c_a s_a VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $ complement-side inverter
XOACN c_a s_a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $
XOAXP P1A t_a VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $ 30 fF load
XOAXN P1A t_a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1    $
XOABP P1AB c_a VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1    $
XOABN P1AB c_a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
* P1 / P1B (250 fF each)
XO1TN s_1 VDD t_1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1    $ always-on TG
XO1TP s_1 VSS t_1 VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $
XO1CP c_1 s_1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1     $ complement-side inverter
XO1CN c_1 s_1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1    $
XO1K1P c_1 t_1 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1    $ weak keeper
XO1K1N c_1 t_1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
XO1K2P t_1 c_1 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1    $
XO1K2N t_1 c_1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
XO1XP P1 t_1 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1        $ 250 fF load: ~1.3 ns edges
XO1XN P1 t_1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1     $
XO1BP P1B c_1 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1       $
XO1BN P1B c_1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1    $
* P2 / P2B (250 fF each)
XO2TN s_2 VDD t_2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1    $ always-on TG
XO2TP s_2 VSS t_2 VDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1     $
XO2CP c_2 s_2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1     $ complement-side inverter
XO2CN c_2 s_2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1    $
XO2K1P c_2 t_2 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1    $ weak keeper
XO2K1N c_2 t_2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
XO2K2P t_2 c_2 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1    $
XO2K2N t_2 c_2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
XO2XP P2 t_2 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1        $ 250 fF load
XO2XN P2 t_2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1     $
XO2BP P2B c_2 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1       $
XO2BN P2B c_2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1    $
* P2A / P2AB (120 fF each)
XOPTN s_2a VDD t_2a VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1  $ always-on TG
XOPTP s_2a VSS t_2a VDD sg13_hv_pmos w=0.4u l=0.4u ng=1 m=1   $
XOPCP c_2a s_2a VDD VDD sg13_hv_pmos w=0.8u l=0.4u ng=1 m=1   $ complement-side inverter
XOPCN c_2a s_2a VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1  $
XOPK1P c_2a t_2a VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1  $ weak keeper
XOPK1N c_2a t_2a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 $
XOPK2P t_2a c_2a VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1  $
XOPK2N t_2a c_2a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 $
XOPXP P2A t_2a VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1 m=1    $ 120 fF load
XOPXN P2A t_2a VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1   $
XOPBP P2AB c_2a VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1 m=1   $
XOPBN P2AB c_2a VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1  $
* EX / EXB (150 fF each)
XOXTN s_x VDD t_x VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1    $ always-on TG
XOXTP s_x VSS t_x VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1     $
XOXCP c_x s_x VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1       $ complement-side inverter
XOXCN c_x s_x VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1    $
XOXK1P c_x t_x VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1    $ weak keeper
XOXK1N c_x t_x VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
XOXK2P t_x c_x VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1    $
XOXK2N t_x c_x VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1   $
XOXXP EX t_x VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1        $ 150 fF load
XOXXN EX t_x VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1       $
XOXBP EXB c_x VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1       $
XOXBN EXB c_x VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1      $

.ends phases
