* Cf probe
* Charge 12 unit capacitors, as drawn in the core, at 1 V/us through 1 ohm: Cf = -avg(i(vcf)) over
* 0.2-0.9 us, in pF per uA
Vcf cfr0 0 PWL(0 0 1u 1)
Rcf cfr0 cfr 1
XU1 cfr 0 cap_cmim w=8.944u l=8.944u
XU2 cfr 0 cap_cmim w=8.944u l=8.944u
XU3 cfr 0 cap_cmim w=8.944u l=8.944u
XU4 cfr 0 cap_cmim w=8.944u l=8.944u
XU5 cfr 0 cap_cmim w=8.944u l=8.944u
XU6 cfr 0 cap_cmim w=8.944u l=8.944u
XU7 cfr 0 cap_cmim w=8.944u l=8.944u
XU8 cfr 0 cap_cmim w=8.944u l=8.944u
XU9 cfr 0 cap_cmim w=8.944u l=8.944u
XU10 cfr 0 cap_cmim w=8.944u l=8.944u
XU11 cfr 0 cap_cmim w=8.944u l=8.944u
XU12 cfr 0 cap_cmim w=8.944u l=8.944u
