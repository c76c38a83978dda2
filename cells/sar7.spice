.include "bootstrap_switch.spice"
.include "sigdac_array.spice"
.include "sigdac_logic.spice"
.include "cmp_isolation.spice"
.include "refdac.spice"
.include "vcm_divider.spice"
.include "vcm_replenish.spice"
.include "mid_reference.spice"
.include "comparator.spice"
.include "dreg.spice"
.include "decap.spice"
.include "phase_logic.spice"

.subckt sar7 VINP VINN VREF VDD VSS P0 P1 P2 P3 P4 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
* SAMPLING
xbsp VINP TOPP SMP VDD VSS bootstrap_switch
xbsn VINN TOPN SMP VDD VSS bootstrap_switch

* SIG-DAC
xdac TOPP TOPN VINP VINN SMP SMPB Q0 G_P_A1L Q1 G_P_B1L Q4 G_P_A2L PU_P_B2U PD_P_B2U PU_P_B2L
+ PD_P_B2L PU_P_A3U PD_P_A3U PU_P_A3L PD_P_A3L Q9 G_P_B3L Q3 G_N_A1L Q2 G_N_B1L Q7 G_N_A2L PU_N_B2U
+ PD_N_B2U PU_N_B2L PD_N_B2L PU_N_A3U PD_N_A3U PU_N_A3L PD_N_A3L Q10 G_N_B3L VREF VDD VSS sigdac_array
xdlog Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 DRV DRVB G_P_A1L G_P_B1L G_P_A2L PU_P_B2U PD_P_B2U
+ PU_P_B2L PD_P_B2L PU_P_A3U PD_P_A3U PU_P_A3L PD_P_A3L G_P_B3L G_N_A1L G_N_B1L G_N_A2L PU_N_B2U
+ PD_N_B2U PU_N_B2L PD_N_B2L PU_N_A3U PD_N_A3U PU_N_A3L PD_N_A3L G_N_B3L VDD VSS sigdac_logic
xiso TOPP TOPN CMPP CMPN VCM ISO RST RSTB VDD VSS cmp_isolation

* REF-DAC
* The REF side mirrors the SIG side: its top plates reset to VCM through a copy
* of the sampling switch, and reach the REF gates through the same isolation
* cell, so both sides carry the same pedestal, injection and kick.
xref RTOPP RTOPN S20 S20B S8 S8B S3 S3B S1 S1B VREF VDD VSS refdac
xbrp VCM RTOPP SMP VDD VSS bootstrap_switch
xbrn VCM RTOPN SMP VDD VSS bootstrap_switch
xisor RTOPP RTOPN REFP REFN VCM ISO RST RSTB VDD VSS cmp_isolation

* COMMON MODE
xvcm VREF VCM VSS vcm_divider
xmid MID VCM RST RSTB VDD VSS mid_reference

* COMPARATORS
* CMP_LOW sees its REF pair crossed, so its OUTN says below -s.
* CMP_MID's REF gates sit on their own capacitors, reset to VCM in track.
xcmph CMPP CMPN REFP REFN CLKC high_p high_n VDD VSS comparator
xcmpm CMPP CMPN MID MID CLKC mid_p mid_n VDD VSS comparator
xcmpl CMPP CMPN REFN REFP CLKC low_p low_n VDD VSS comparator
* The dummy puts a third firing gate set on each REF bus, as the SIG buses
* carry, so the kicks cancel at a HIGH or LOW trip. It stays clocked.
xcmpd REFP REFN VCM VCM CLKC dummy_p dummy_n VDD VSS comparator

* REGISTERS
* cycle 1
xr0 high_p EN1 RSTB Q0 VDD VSS dreg
xr1 mid_p EN1 RSTB Q1 VDD VSS dreg
xr2 mid_n EN1 RSTB Q2 VDD VSS dreg
xr3 low_n EN1 RSTB Q3 VDD VSS dreg
xdummy_h1 high_n EN1 RSTB unused_h1 VDD VSS dreg
xdummy_l1 low_p EN1 RSTB unused_l1 VDD VSS dreg
* cycle 2
xr4 high_p EN2 RSTB Q4 VDD VSS dreg
xr5 mid_p EN2 RSTB Q5 VDD VSS dreg
xr6 mid_n EN2 RSTB Q6 VDD VSS dreg
xr7 low_n EN2 RSTB Q7 VDD VSS dreg
xdummy_h2 high_n EN2 RSTB unused_h2 VDD VSS dreg
xdummy_l2 low_p EN2 RSTB unused_l2 VDD VSS dreg
* cycle 3
xr8 high_p EN3 RSTB Q8 VDD VSS dreg
xr9 mid_p EN3 RSTB Q9 VDD VSS dreg
xr10 mid_n EN3 RSTB Q10 VDD VSS dreg
xr11 low_n EN3 RSTB Q11 VDD VSS dreg
xdummy_h3 high_n EN3 RSTB unused_h3 VDD VSS dreg
xdummy_l3 low_p EN3 RSTB unused_l3 VDD VSS dreg
* cycle 4
xr12 high_p EN4 RSTB Q12 VDD VSS dreg
xr13 mid_p EN4 RSTB Q13 VDD VSS dreg
xr14 mid_n EN4 RSTB Q14 VDD VSS dreg
xr15 low_n EN4 RSTB Q15 VDD VSS dreg
xdummy_h4 high_n EN4 RSTB unused_h4 VDD VSS dreg
xdummy_l4 low_p EN4 RSTB unused_l4 VDD VSS dreg

* TIMING
xpl P0 P1 P2 P3 P4 CLKC SMP SMPB RST RSTB ISO ISOB DRV DRVB EN1 EN2 EN3 EN4 S20 S20B S8 S8B S3 S3B S1 S1B VDD VSS phase_logic

* SUPPLY DECOUPLING
* 20 pF on VREF keeps a 48-unit move under 1 % of droop
xdref1 VREF VSS decap
xdref2 VREF VSS decap
xdref3 VREF VSS decap
xdref4 VREF VSS decap
xddd1 VDD VSS decap
xddd2 VDD VSS decap

* VCM CHARGE RETURN
* Last in the netlist, so that the fixed seeds' mismatch draws of the blocks
* above stay on the same devices.
xvcmr VCM SMP ISOB VREF VSS vcm_replenish
.ends sar7
