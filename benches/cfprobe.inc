* Cf probe
* Charge 12 unit capacitors, as drawn in the core, at 1 V/us through 1 ohm: Cf = -avg(i(vcf)) over
* 0.2-0.9 us, in pF per uA
Vcf cfr0 0 PWL(0 0 1u 1)
Rcf cfr0 cfr 1
XU1 cfr 0 cap_cmim w=8.945u l=8.945u
XU2 cfr 0 cap_cmim w=8.945u l=8.945u
XU3 cfr 0 cap_cmim w=8.945u l=8.945u
XU4 cfr 0 cap_cmim w=8.945u l=8.945u
XU5 cfr 0 cap_cmim w=8.945u l=8.945u
XU6 cfr 0 cap_cmim w=8.945u l=8.945u
XU7 cfr 0 cap_cmim w=8.945u l=8.945u
XU8 cfr 0 cap_cmim w=8.945u l=8.945u
XU9 cfr 0 cap_cmim w=8.945u l=8.945u
XU10 cfr 0 cap_cmim w=8.945u l=8.945u
XU11 cfr 0 cap_cmim w=8.945u l=8.945u
XU12 cfr 0 cap_cmim w=8.945u l=8.945u
