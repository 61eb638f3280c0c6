* Reference buffer

.subckt vref_loop VDD VSS VCM IREF VR VFB
* Recovery from S2's kick (up to 0.66 pC) goes as Q/C*exp(-t*gm/C), so 15 pF with gm ~ 0.16 mS (tau ~ 100 ns)
* left 8.7 uV at the end of P1 at slow, where 20 pF with 60u inputs left 171 uV. The mirror's VGS
* (~1.2 V) is close to VR, so both input devices see nearly equal VDS (low systematic offset).
XMB IREF IREF VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1      ; consumer diode of the bias block's 10 uA (fixed size)
XMT TAIL IREF VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=2      ; tail = 2 x IREF = 20 uA: sets gm, within 30 uA
XM1 N1 VCM TAIL VDD sg13_hv_pmos w=120u l=1u ng=12 m=1      ; + input; W/L = 120 for weak inversion: gm/Id ~ 16 at 10 uA
XM2 VR VFB TAIL VDD sg13_hv_pmos w=120u l=1u ng=12 m=1      ; - input; drawn as its own instance for matching
XM3 N1 N1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1          ; mirror diode; VGS ~ 1.2 V = VR (low systematic offset)
XM4 VR N1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1          ; mirror output; L=4u for output resistance (gain)
XCD VR VSS cap_cmim w=100u l=100u                           ; 15 pF decoupling: dominant pole, takes the kick (~42 mV)
XCW1 VR VSS cparasitic c=20f                                ; VR wire to the switches and references
.ends vref_loop

.subckt vref VDD VSS VCM IREF VR
Xl VDD VSS VCM IREF VR VR vref_loop                         ; unity gain; the split lets a bench probe the loop
.ends vref
