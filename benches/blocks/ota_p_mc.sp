* ota_p random offset: 25 mismatch draws in one deck (tt_mm), each in its own level-shift loop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.include ../../build/cells/ota_p.spice
vdd vdd 0 1.8
ven en 0 1.8
ibn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm vcm 0 0.9
vref inp 0 0.3
e0 inn0 0 out0 shx 1
x0 vdd 0 en inp inn0 out0 vbn vbp vcm ota_p
e1 inn1 0 out1 shx 1
x1 vdd 0 en inp inn1 out1 vbn vbp vcm ota_p
e2 inn2 0 out2 shx 1
x2 vdd 0 en inp inn2 out2 vbn vbp vcm ota_p
e3 inn3 0 out3 shx 1
x3 vdd 0 en inp inn3 out3 vbn vbp vcm ota_p
e4 inn4 0 out4 shx 1
x4 vdd 0 en inp inn4 out4 vbn vbp vcm ota_p
e5 inn5 0 out5 shx 1
x5 vdd 0 en inp inn5 out5 vbn vbp vcm ota_p
e6 inn6 0 out6 shx 1
x6 vdd 0 en inp inn6 out6 vbn vbp vcm ota_p
e7 inn7 0 out7 shx 1
x7 vdd 0 en inp inn7 out7 vbn vbp vcm ota_p
e8 inn8 0 out8 shx 1
x8 vdd 0 en inp inn8 out8 vbn vbp vcm ota_p
e9 inn9 0 out9 shx 1
x9 vdd 0 en inp inn9 out9 vbn vbp vcm ota_p
e10 inn10 0 out10 shx 1
x10 vdd 0 en inp inn10 out10 vbn vbp vcm ota_p
e11 inn11 0 out11 shx 1
x11 vdd 0 en inp inn11 out11 vbn vbp vcm ota_p
e12 inn12 0 out12 shx 1
x12 vdd 0 en inp inn12 out12 vbn vbp vcm ota_p
e13 inn13 0 out13 shx 1
x13 vdd 0 en inp inn13 out13 vbn vbp vcm ota_p
e14 inn14 0 out14 shx 1
x14 vdd 0 en inp inn14 out14 vbn vbp vcm ota_p
e15 inn15 0 out15 shx 1
x15 vdd 0 en inp inn15 out15 vbn vbp vcm ota_p
e16 inn16 0 out16 shx 1
x16 vdd 0 en inp inn16 out16 vbn vbp vcm ota_p
e17 inn17 0 out17 shx 1
x17 vdd 0 en inp inn17 out17 vbn vbp vcm ota_p
e18 inn18 0 out18 shx 1
x18 vdd 0 en inp inn18 out18 vbn vbp vcm ota_p
e19 inn19 0 out19 shx 1
x19 vdd 0 en inp inn19 out19 vbn vbp vcm ota_p
e20 inn20 0 out20 shx 1
x20 vdd 0 en inp inn20 out20 vbn vbp vcm ota_p
e21 inn21 0 out21 shx 1
x21 vdd 0 en inp inn21 out21 vbn vbp vcm ota_p
e22 inn22 0 out22 shx 1
x22 vdd 0 en inp inn22 out22 vbn vbp vcm ota_p
e23 inn23 0 out23 shx 1
x23 vdd 0 en inp inn23 out23 vbn vbp vcm ota_p
e24 inn24 0 out24 shx 1
x24 vdd 0 en inp inn24 out24 vbn vbp vcm ota_p
vsh shx 0 0.8
.control
set num_threads=1
op
let v=vector(25)
let v[0]=v(inn0)-v(inp)
let v[1]=v(inn1)-v(inp)
let v[2]=v(inn2)-v(inp)
let v[3]=v(inn3)-v(inp)
let v[4]=v(inn4)-v(inp)
let v[5]=v(inn5)-v(inp)
let v[6]=v(inn6)-v(inp)
let v[7]=v(inn7)-v(inp)
let v[8]=v(inn8)-v(inp)
let v[9]=v(inn9)-v(inp)
let v[10]=v(inn10)-v(inp)
let v[11]=v(inn11)-v(inp)
let v[12]=v(inn12)-v(inp)
let v[13]=v(inn13)-v(inp)
let v[14]=v(inn14)-v(inp)
let v[15]=v(inn15)-v(inp)
let v[16]=v(inn16)-v(inp)
let v[17]=v(inn17)-v(inp)
let v[18]=v(inn18)-v(inp)
let v[19]=v(inn19)-v(inp)
let v[20]=v(inn20)-v(inp)
let v[21]=v(inn21)-v(inp)
let v[22]=v(inn22)-v(inp)
let v[23]=v(inn23)-v(inp)
let v[24]=v(inn24)-v(inp)
let mu=mean(v)*1000
let sd=sqrt(mean((v-mean(v))*(v-mean(v))))*1000
let s3=3*sd
echo "ota_p_mc: mean_mv $&mu sigma_mv $&sd three_sigma_mv $&s3"
.endc
.end
