.subckt replica VDD VSS EN VBN VBP VCM SB SC VG
xamp VDD VSS EN SB SC VG VBN VBP VCM ota_n
.ends replica
