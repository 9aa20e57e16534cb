.subckt vi_conv VDD VSS EN VBN VBP VCM VREF PH1 PH1B PH2 PH2B CA CB DRAIN PRE PREB
xamp VDD VSS EN VREF N GATE VBN VBP VCM ota_p
xsc VDD VSS EN VBN VREF PH1 PH1B PH2 PH2B GATE N DRAIN CA CB PRE PREB sc_network
.ends vi_conv
