.include vi_conv.spice
.include replica.spice
.subckt cicada_ramp VDD VSS EN CLK_REF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 V_REF V_SW V_CM TRI_P TRI_N SQ
xbias VDD VSS EN VBN VBP bias_gen
xclk VDD VSS EN CLK_REF PH1 PH1B PH2 PH2B clock_gen
xcode VQD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 code_logic
xvi VDD VSS EN VBN VBP V_CM V_REF PH1 PH1B PH2 PH2B CA CB IREF PRE PREB vi_conv
xrep VDD VSS EN VBN VBP V_CM SB SC VG replica
xcore VDD VSS EN PRE PREB VBN V_SW VG SB SC CA CB IREF D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 TRI_P TRI_N A B PG PD VQW ENBL ramp_core
xctl VDD VSS EN PRE PREB VBN VG SB IREF PG PD VQW VQD ENBL core_ctl
xhold VSS V_REF V_SW V_CM ref_hold
* sq high while b is above a, that is while tri_p - tri_n rises
xcmp VDD VSS EN B A SQ VBN VBP comparator
.ends cicada_ramp
