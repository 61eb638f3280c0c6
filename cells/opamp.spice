* Folded-cascode op-amp

.subckt opamp VDD VSS INP INM AOP AON VCTL IOPA
* The dominant pole is the load at AOP/AON, so there is no Miller capacitor. INP floats on its hold in
* P2: whatever couples into it (the input gate to TAIL, the overlap to FP) cancels part of the input, so
* the input gate is kept small and CH2 adds hold capacitance. IOPA is the gate line of every PMOS current
* source here and in cmfb.

* Bias: 10 uA reference and the cascode gate voltages
XMPD IOPA IOPA VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1       ; takes the bias block's 10 uA; L=2u for mirror accuracy
XMPB1 VBN IOPA VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1       ; 10 uA into the VBN diode
XMNB1 VBN VBN VSS VSS sg13_hv_nmos w=15u l=4u ng=1 m=1       ; VBN diode: unit NMOS (15/4 at 10 uA) that the sinks copy; L=4u for output resistance;
*                                                              15u (was 10u) lowers the sinks' density by 1/3: vdsat -15 % for full-scale swing (R13)
XMPB2 VCN IOPA VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1       ; 10 uA into the VCN diode
XMNB2 VCN VCN VSS VSS sg13_hv_nmos w=4.2u l=4u ng=1 m=1      ; VCN diode at 3.6x the unit's density; 4.2u (was 3.4u) lowers FN by ~25 mV so the
*                                                              2u-long cascodes keep >= 110 mV at fast full scale while the sinks keep >= 60 mV
*                                                              at slow (R13: 2u left the 1u cascode 52 mV short at fast, AOP = 0.65 V)
XMNB3 VCP VBN VSS VSS sg13_hv_nmos w=15u l=4u ng=1 m=1       ; 10 uA out of the VCP diode (one unit)
XMPB3 VCP VCP VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1        ; PMOS cascode gate: keeps the top sources at ~0.5 V Vsd

* Input stage
XMPT TAIL IOPA VDD VDD sg13_hv_pmos w=50u l=2u ng=10 m=1     ; tail 10 x 10 uA = 100 uA
XMP1 FP INP TAIL TAIL sg13_hv_pmos w=160u l=0.5u ng=16 m=1   ; input (+): 50 uA, gm ~ 0.76 mS at fast; 160/0.5 (was 320/1): same W/L and gm with
*                                                              1/4 the gate and 1/2 the overlap on the floating INP (offset and 1/f are auto-zeroed)
XMP2 FN INM TAIL TAIL sg13_hv_pmos w=160u l=0.5u ng=16 m=1   ; input (-), drawn as its own instance for the mismatch run
XCH2 INP VSS cap_cmim w=44.7u l=44.7u                        ; 3 pF more hold on INP (with the core's 1 pF): INP follows TAIL and FP 4x less in P2

* Folding sinks: 75 uA fixed + 25 uA under common-mode control = 100 uA each (130 uA at fast)
XMN1 FP VBN VSS VSS sg13_hv_nmos w=112.5u l=4u ng=10 m=1      ; 7.5 units of the VBN diode: 75 uA; L=4u for output resistance;
*                                                              10 fingers: drawn as two halves of 5 in common centroid with XMN2
XMN2 FN VBN VSS VSS sg13_hv_nmos w=112.5u l=4u ng=10 m=1      ; 75 uA, own instance (matching)
XMN3 FP VCTL VSS VSS sg13_hv_nmos w=18.75u l=2u ng=3 m=1     ; CM control: 25 uA at the unit's density (its vdsat as the sinks'); L=2u keeps its gate (VCTL) small
XMN4 FN VCTL VSS VSS sg13_hv_nmos w=18.75u l=2u ng=3 m=1     ; CM control, other side

* Cascodes and top sources (50 uA per output branch)
XMN5 AON VCN FP VSS sg13_hv_nmos w=300u l=2u ng=30 m=1       ; NMOS cascode: swing down to VR - FS = 0.65 V at fast; L=2u (was 1u) for gm*ro ~ 250
*                                                              (the NMOS side sets the output resistance), 300u for ~15 mV less vdsat;
*                                                              more would load FN and cut pm_dm_p1 (59 deg at fast)
XMN6 AOP VCN FN VSS sg13_hv_nmos w=300u l=2u ng=30 m=1       ; NMOS cascode, AOP side
XMP5 AON VCP DP VDD sg13_hv_pmos w=25u l=0.5u ng=5 m=1       ; PMOS cascode
XMP6 AOP VCP DN VDD sg13_hv_pmos w=25u l=0.5u ng=5 m=1       ; PMOS cascode
XMP3 DP IOPA VDD VDD sg13_hv_pmos w=25u l=2u ng=5 m=1        ; top source 5 x 10 uA = 50 uA
XMP4 DN IOPA VDD VDD sg13_hv_pmos w=25u l=2u ng=5 m=1        ; top source, own instance

.ends opamp
