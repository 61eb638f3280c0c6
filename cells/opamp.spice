* Peacap fully differential folded-cascode op-amp (part of the core's schematic list).
* PMOS input pair (inputs sit at VR = 1.2 V), NMOS folding sinks split into a fixed part (VBN) and a
* common-mode control part (VCTL, driven by cmfb), NMOS and PMOS cascodes; the dominant pole is the load
* at AOP/AON (feedback network, S/H, CMFB), so no Miller capacitor. Bias from IOPA: the bias block sinks
* 10 uA through the diode MPD.
* Ports: VDD VSS INP INM AOP AON VCTL IOPA
*   INP non-inverting input (held copy of VR), INM inverting input (the sense node SNS)
*   AOP falls when INM rises (AOP is on the INM device's side); AON is the complementary output
*   IOPA is also the gate line of every PMOS current source here and in cmfb.
.subckt opamp VDD VSS INP INM AOP AON VCTL IOPA
* --- bias: 10 uA reference and the cascode gate voltages
XMPD IOPA IOPA VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1       ; takes the bias block's 10 uA; L=2u for mirror accuracy
XMPB1 VBN IOPA VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1       ; 10 uA into the VBN diode
XMNB1 VBN VBN VSS VSS sg13_hv_nmos w=15u l=4u ng=1 m=1       ; VBN diode: unit NMOS (15/4 at 10 uA) that the sinks copy; L=4u for output resistance;
*                                                              15u (was 10u) lowers the sinks' density by 1/3: vdsat -15 % for full-scale swing (R13)
XMPB2 VCN IOPA VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1       ; 10 uA into the VCN diode
XMNB2 VCN VCN VSS VSS sg13_hv_nmos w=3.4u l=4u ng=1 m=1      ; VCN diode at 4.4x the unit's density: sinks keep >= 67 mV over vdsat and the
*                                                              cascodes >= 85 mV at full scale, every corner and crossing (R13: 2u left the
*                                                              AOP-side cascode 52 mV short at fast, AOP = 0.65 V)
XMNB3 VCP VBN VSS VSS sg13_hv_nmos w=15u l=4u ng=1 m=1       ; 10 uA out of the VCP diode (one unit)
XMPB3 VCP VCP VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1        ; PMOS cascode gate: keeps the top sources at ~0.5 V Vsd
* --- input stage
XMPT TAIL IOPA VDD VDD sg13_hv_pmos w=50u l=2u ng=10 m=1     ; tail 10 x 10 uA = 100 uA
XMP1 FP INP TAIL TAIL sg13_hv_pmos w=320u l=1u ng=32 m=1     ; input (+): 50 uA at gm/Id ~ 15 (gm ~ 0.75 mS: loop crossover >= 2 MHz at beta 0.1); large area for offset and 1/f
XMP2 FN INM TAIL TAIL sg13_hv_pmos w=320u l=1u ng=32 m=1     ; input (-), drawn as its own instance for the mismatch run
* --- folding sinks: 75 uA fixed + 25 uA under common-mode control = 100 uA each (130 uA at fast)
XMN1 FP VBN VSS VSS sg13_hv_nmos w=112.5u l=4u ng=9 m=1       ; 7.5 units of the VBN diode: 75 uA; L=4u for output resistance
XMN2 FN VBN VSS VSS sg13_hv_nmos w=112.5u l=4u ng=9 m=1       ; 75 uA, own instance (matching)
XMN3 FP VCTL VSS VSS sg13_hv_nmos w=18.75u l=2u ng=3 m=1     ; CM control: 25 uA at the unit's density (its vdsat as the sinks'); L=2u keeps its gate (VCTL) small
XMN4 FN VCTL VSS VSS sg13_hv_nmos w=18.75u l=2u ng=3 m=1     ; CM control, other side
* --- cascodes and top sources (50 uA per output branch)
XMN5 AON VCN FP VSS sg13_hv_nmos w=100u l=1u ng=20 m=1       ; NMOS cascode: low vdsat (~0.17 V at fast) for swing down to VR - FS = 0.65 V at fast;
*                                                              100u (was 50u) for 40 mV less vdsat (R13); L=1u for gm*ro ~ 100
XMN6 AOP VCN FN VSS sg13_hv_nmos w=100u l=1u ng=20 m=1       ; NMOS cascode, AOP side
XMP5 AON VCP DP VDD sg13_hv_pmos w=25u l=0.5u ng=5 m=1       ; PMOS cascode
XMP6 AOP VCP DN VDD sg13_hv_pmos w=25u l=0.5u ng=5 m=1       ; PMOS cascode
XMP3 DP IOPA VDD VDD sg13_hv_pmos w=25u l=2u ng=5 m=1        ; top source 5 x 10 uA = 50 uA
XMP4 DN IOPA VDD VDD sg13_hv_pmos w=25u l=2u ng=5 m=1        ; top source, own instance
* --- estimated wire loads
XCW1 FP VSS cparasitic c=20f                                 ; folding node wiring
XCW2 FN VSS cparasitic c=20f
XCW3 TAIL VSS cparasitic c=15f
.ends opamp
