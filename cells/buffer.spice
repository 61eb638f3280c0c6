* Output source followers

.subckt buffer VDD VSS SHP SHN IBUF BP BN
* BP = SH + Vsg: SH up to 1.58 V at slow leaves 0.58 V across the current source against its ~0.32 V vdsat.
* Bulk to source gives a gain of 0.998.

* Bias diode
XMD IBUF IBUF VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1     ; the consumers' standard diode for the bias block's 10 uA

* Current sources
XMCP BP IBUF VDD VDD sg13_hv_pmos w=25u l=4u ng=1 m=1     ; 2.5x the diode: 24.5 uA; 100 um^2 for 0.45 mV sigma(dVt)
XMCN BN IBUF VDD VDD sg13_hv_pmos w=25u l=4u ng=1 m=1     ; twin, own instance

* Followers, each in its own n-well with bulk to source
XMFP VSS SHP BP BP sg13_hv_pmos w=80u l=0.8u ng=1 m=1     ; 64 um^2: 1.25 mV differential offset sigma (60 samples, tt), 0.14 fF;
*                                                           W/L = 100 keeps Vsg near Vt (0.73 V tt, 0.85 V slow) for headroom
XMFN VSS SHN BN BN sg13_hv_pmos w=80u l=0.8u ng=1 m=1     ; twin, own instance: independent mismatch draws

* Wire loads
XCWP BP VSS cparasitic c=10f
XCWN BN VSS cparasitic c=10f
.ends buffer
