* Output low-pass filter

.subckt lpf VSS BP BN OUTP OUTN
* 300 kohm and 15 pF, plus 2 pF at the pin, put the pole at 31.5 / 26.6 / 37.6 kHz (tt / slow / fast): -24 dB
* at the clock and 0.035-0.07 % droop at 1 kHz. R's thermal noise is 3.1 uV differential in 1 kHz (0.34 aF).

* Series resistors: 260 ohm/sq x 1154 sq, a 0.5 um bar
XRP BP OUTP VSS rppd w=0.5u l=577u b=0
XRN BN OUTN VSS rppd w=0.5u l=577u b=0
* Shunt capacitors: 4 x 3.75 pF a side, bottom plate on VSS
XCP1 OUTP VSS cap_cmim w=50u l=50u
XCP2 OUTP VSS cap_cmim w=50u l=50u
XCP3 OUTP VSS cap_cmim w=50u l=50u
XCP4 OUTP VSS cap_cmim w=50u l=50u
XCN1 OUTN VSS cap_cmim w=50u l=50u
XCN2 OUTN VSS cap_cmim w=50u l=50u
XCN3 OUTN VSS cap_cmim w=50u l=50u
XCN4 OUTN VSS cap_cmim w=50u l=50u
* Wire loads
XCWP BP VSS cparasitic c=10f
XCWN BN VSS cparasitic c=10f
.ends lpf
