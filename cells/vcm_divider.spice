.subckt vcm_divider VREF VCM VCMC VDD VSS
* poly string, 2 x 6k, 100 uA from VREF
* The comparators compare REF-DAC and SIG-DAC levels whose common modes come
* from VCM and from the input. Their pairs sit near weak inversion, so a few mV
* between the two moves the P2 threshold by LSBs. 3k and 10 pF hold VCM within
* about a mV of VREF/2 and recover it within a conversion.
xrtop VREF VCM VSS sky130_fd_pr__res_high_po w=0.7 l=13
xrbot VCM VSS VSS sky130_fd_pr__res_high_po w=0.7 l=13

* decoupling, 10 pF of pfet gate inverted by 1.2 V
* The resets of the REF-DAC and the comparator buses draw their charge here.
xmdec VDD VCM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12

* COMPARATOR REFERENCE
* CMP_MID and the REF-bus dummy kick their VCM gates at every decision. An RC
* of about 30 ns keeps those kicks off VCM, whose resets would otherwise carry
* them into the REF-DAC's common mode.
xrc VCM VCMC VSS sky130_fd_pr__res_high_po w=0.35 l=20
xmcc VDD VCMC VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
.ends vcm_divider
