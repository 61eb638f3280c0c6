* Constant-gm bias generator

.subckt bias VDD VSS IOPA IBUF IREF
* gm(MN1) = 2*(1 - 1/sqrt(K))/RS = 1/RS with K = 4. The outputs, at 2.5x the core current, read 7.2 / 9.4 /
* 13.0 uA at slow / tt / fast: rppd moves +-9 % with res wcs/bcs, and I goes as 1/R^1.6 here.
* Core NMOS: unit 4u/4u, long for output resistance and matching, moderate inversion (least corner spread)
XMN1a VN VN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1    ; diode, unit 1 of 2 (~1.9 uA per unit)
XMN1b VN VN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1    ; diode, unit 2 of 2
XMN2 VP VN VS VSS sg13_hv_nmos w=4u l=4u ng=1 m=8      ; K = 4 units per MN1 unit: gm(MN1) = 1/RS
* Core PMOS mirror, 1:1
XMP1 VN VP VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1      ; feeds MN1; L=4u: low gds, +-1.2% over 3.0-3.6 V
XMP2 VP VP VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1      ; diode; ~1.0 V VSG at 3.7 uA
* Beta-multiplier resistor
XRS VS VSS VSS rppd w=1u l=104u b=0                     ; ~26 kohm (400 sq): centres the corner spread on 10 uA
* Outputs: 5 units each, one instance per output
XMO1 IOPA VN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=5   ; 2.5 x MN1: 10 uA nominal to the op-amp
XMO2 IBUF VN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=5   ; 2.5 x MN1: 10 uA nominal to the buffer
XMO3 IREF VN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=5   ; 2.5 x MN1: 10 uA nominal to vref
* Start-up: MS3 pulls VP down until the core runs, then MS2 turns it off. Without it the core rests at
* zero current at tt (40 pA on the startup bench).
XMS1a XU VSS VDD VDD sg13_hv_pmos w=0.3u l=100u ng=1 m=1  ; weak always-on pull-up, upper half: ~0.15 uA, the only standing cost
XMS1b X VSS XU VDD sg13_hv_pmos w=0.3u l=100u ng=1 m=1   ; lower half (two in series: one device at L=60u drew 0.5 uA)
XMS2 X VN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1       ; 1 unit: can sink ~1.9 uA >> MS1 once running
XMS3 VP X VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1       ; pulls VP low while the core is off; off when X is near 0 V
* Wire loads
XCW1 VN VSS cparasitic c=20f                            ; VN runs to the three output mirrors
.ends bias
