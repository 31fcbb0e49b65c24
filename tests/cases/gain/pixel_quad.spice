* The cells of bench gain
* pixel_quad, extracted by Magic
.subckt pixel_quad vdd vss vrst rst sel0 sel1 lo0 lo1 bin0 bin1 col0 col1
X0 vss sn11 sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25
X1 sn11 vss sky130_fd_pr__cap_mim_m3_1 l=2.6 w=2.6
X2 col1 sel1 sf11 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.45 pd=2.9 as=0.45 ps=1.9 w=1 l=0.5
X3 vss sn10 sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25
X4 fj bin1 on10 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.378 pd=2.58 as=0.189 ps=1.29 w=0.84 l=0.5
X5 vss sn01 sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25
X6 fj bin0 on01 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.378 pd=2.58 as=0.189 ps=1.29 w=0.84 l=0.5
X7 fj bin0 on00 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.378 pd=2.58 as=0.189 ps=1.29 w=0.84 l=0.5
X8 sn00 vss sky130_fd_pr__cap_mim_m3_1 l=2.6 w=2.6
X9 sf00 sn00 vdd vss sky130_fd_pr__nfet_03v3_nvt ad=0.45 pd=1.9 as=0.45 ps=2.9 w=1 l=0.6
X10 on10 vss sky130_fd_pr__cap_mim_m3_1 l=10.1 w=17
X11 sf10 sn10 vdd vss sky130_fd_pr__nfet_03v3_nvt ad=0.45 pd=1.9 as=0.45 ps=2.9 w=1 l=0.6
X12 on10 lo1 sn10 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.189 pd=1.29 as=0.378 ps=2.58 w=0.84 l=0.5
X13 vrst rst fj vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.378 pd=2.58 as=0.378 ps=2.58 w=0.84 l=0.5
X14 col1 sel0 sf01 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.45 pd=2.9 as=0.45 ps=1.9 w=1 l=0.5
X15 sf11 sn11 vdd vss sky130_fd_pr__nfet_03v3_nvt ad=0.45 pd=1.9 as=0.45 ps=2.9 w=1 l=0.6
X16 col0 sel0 sf00 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.45 pd=2.9 as=0.45 ps=1.9 w=1 l=0.5
X17 on00 vss sky130_fd_pr__cap_mim_m3_1 l=10.1 w=17
X18 sf01 sn01 vdd vss sky130_fd_pr__nfet_03v3_nvt ad=0.45 pd=1.9 as=0.45 ps=2.9 w=1 l=0.6
X19 on11 vss sky130_fd_pr__cap_mim_m3_1 l=10.1 w=17
X20 fj bin1 on11 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.378 pd=2.58 as=0.189 ps=1.29 w=0.84 l=0.5
X21 on01 lo0 sn01 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.189 pd=1.29 as=0.378 ps=2.58 w=0.84 l=0.5
X22 on00 lo0 sn00 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.189 pd=1.29 as=0.378 ps=2.58 w=0.84 l=0.5
X23 sn01 vss sky130_fd_pr__cap_mim_m3_1 l=2.6 w=2.6
X24 col0 sel1 sf10 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.45 pd=2.9 as=0.45 ps=1.9 w=1 l=0.5
X25 on01 vss sky130_fd_pr__cap_mim_m3_1 l=10.1 w=17
X26 vss sn00 sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25
X27 sn10 vss sky130_fd_pr__cap_mim_m3_1 l=2.6 w=2.6
X28 on11 lo1 sn11 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.189 pd=1.29 as=0.378 ps=2.58 w=0.84 l=0.5
Cw0 bin0 col0 5.02e-17
Cw1 bin0 col1 4.993e-17
Cw2 bin0 fj 1.46475e-15
Cw3 bin0 lo0 3.38469e-15
Cw4 bin0 on00 5.8503e-16
Cw5 bin0 on01 5.8503e-16
Cw6 bin0 rst 1.78e-18
Cw7 bin0 sel0 3.06374e-15
Cw8 bin0 sn00 4.109e-17
Cw9 bin0 sn01 4.109e-17
Cw10 bin0 vdd 1.8134e-16
Cw11 bin0 vss 2.73202e-15
Cw12 bin1 col0 5.02e-17
Cw13 bin1 col1 4.993e-17
Cw14 bin1 fj 3.5746e-16
Cw15 bin1 lo1 3.40681e-15
Cw16 bin1 on10 5.8503e-16
Cw17 bin1 on11 5.8503e-16
Cw18 bin1 sel1 3.06374e-15
Cw19 bin1 sn10 4.459e-17
Cw20 bin1 sn11 4.459e-17
Cw21 bin1 vdd 5.0753e-16
Cw22 bin1 vss 3.08933e-15
Cw23 col0 fj 6.277e-17
Cw24 col0 lo0 6.193e-17
Cw25 col0 lo1 6.193e-17
Cw26 col0 rst 6.248e-17
Cw27 col0 sel0 6.9306e-16
Cw28 col0 sel1 7.0086e-16
Cw29 col0 sf00 1.555e-17
Cw30 col0 sf10 1.555e-17
Cw31 col0 sn00 5.6e-18
Cw32 col0 sn01 1.137e-17
Cw33 col0 sn10 5.6e-18
Cw34 col0 sn11 1.137e-17
Cw35 col0 vdd 6.3778e-16
Cw36 col0 vrst 7.073e-17
Cw37 col0 vss 5.63875e-15
Cw38 col1 lo0 6.166e-17
Cw39 col1 lo1 6.166e-17
Cw40 col1 rst 6.628e-17
Cw41 col1 sel0 6.974e-16
Cw42 col1 sel1 7.0059e-16
Cw43 col1 sf01 1.555e-17
Cw44 col1 sf11 1.555e-17
Cw45 col1 sn01 5.6e-18
Cw46 col1 sn11 5.6e-18
Cw47 col1 vdd 6.375e-16
Cw48 col1 vrst 6.946e-17
Cw49 col1 vss 5.66178e-15
Cw50 fj lo0 1.1079e-16
Cw51 fj lo1 5.43e-18
Cw52 fj on00 5.034e-17
Cw53 fj on01 4.653e-17
Cw54 fj on10 4.619e-17
Cw55 fj on11 4.619e-17
Cw56 fj rst 1.93498e-15
Cw57 fj sel0 1.62619e-15
Cw58 fj sn00 2.83e-17
Cw59 fj sn01 2.786e-17
Cw60 fj sn10 1.118e-17
Cw61 fj sn11 1.118e-17
Cw62 fj vdd 1.58158e-15
Cw63 fj vrst 1.8862e-16
Cw64 fj vss 5.44377e-15
Cw65 lo0 on00 6.0612e-16
Cw66 lo0 on01 6.0612e-16
Cw67 lo0 rst 1.05e-18
Cw68 lo0 sel0 1.2233e-16
Cw69 lo0 sf00 3.33e-18
Cw70 lo0 sf01 3.33e-18
Cw71 lo0 sn00 4.519e-16
Cw72 lo0 sn01 4.519e-16
Cw73 lo0 vdd 1.407e-16
Cw74 lo0 vss 4.50788e-15
Cw75 lo1 on10 6.0612e-16
Cw76 lo1 on11 6.0612e-16
Cw77 lo1 sel1 1.2233e-16
Cw78 lo1 sf10 3.33e-18
Cw79 lo1 sf11 3.33e-18
Cw80 lo1 sn10 4.519e-16
Cw81 lo1 sn11 4.519e-16
Cw82 lo1 vdd 3.5333e-16
Cw83 lo1 vss 4.35941e-15
Cw84 on00 on01 3.6915e-16
Cw85 on00 rst 1.32e-18
Cw86 on00 sel0 1.94e-18
Cw87 on00 sn00 4.4003e-16
Cw88 on00 sn10 2.3689e-16
Cw89 on00 vdd 1.1e-18
Cw90 on00 vrst 4.18e-18
Cw91 on00 vss 1.78568e-14
Cw92 on01 sel0 1.94e-18
Cw93 on01 sn01 4.4003e-16
Cw94 on01 sn11 2.3689e-16
Cw95 on01 vdd 1.1e-18
Cw96 on01 vss 1.78562e-14
Cw97 on10 on11 3.6915e-16
Cw98 on10 sel1 1.94e-18
Cw99 on10 sn10 4.4003e-16
Cw100 on10 vdd 9.79e-18
Cw101 on10 vss 1.79933e-14
Cw102 on11 sel1 1.94e-18
Cw103 on11 sn11 4.4003e-16
Cw104 on11 vdd 9.79e-18
Cw105 on11 vss 1.79932e-14
Cw106 rst sel0 7.0077e-16
Cw107 rst vdd 2.8908e-16
Cw108 rst vrst 3.09328e-15
Cw109 rst vss 1.96421e-15
Cw110 sel0 sf00 8.87e-18
Cw111 sel0 sf01 8.87e-18
Cw112 sel0 sn00 4.404e-17
Cw113 sel0 sn01 4.462e-17
Cw114 sel0 vdd 4.2562e-16
Cw115 sel0 vrst 1.21e-18
Cw116 sel0 vss 3.06974e-15
Cw117 sel1 sf10 8.87e-18
Cw118 sel1 sf11 8.87e-18
Cw119 sel1 sn10 4.404e-17
Cw120 sel1 sn11 4.462e-17
Cw121 sel1 vdd 4.5525e-16
Cw122 sel1 vss 4.92256e-15
Cw123 sf00 sn00 1.2e-18
Cw124 sf00 vdd 2.184e-17
Cw125 sf00 vss 1.278e-17
Cw126 sf01 sn01 1.2e-18
Cw127 sf01 vdd 2.184e-17
Cw128 sf01 vss 1.278e-17
Cw129 sf10 sn10 1.2e-18
Cw130 sf10 vdd 2.375e-17
Cw131 sf10 vss 1.278e-17
Cw132 sf11 sn11 1.2e-18
Cw133 sf11 vdd 2.375e-17
Cw134 sf11 vss 1.278e-17
Cw135 sn00 sn01 2.522e-17
Cw136 sn00 vdd 7.958e-17
Cw137 sn00 vrst 1.02e-18
Cw138 sn00 vss 4.29635e-15
Cw139 sn01 vdd 7.96e-17
Cw140 sn01 vss 4.32316e-15
Cw141 sn10 sn11 2.522e-17
Cw142 sn10 vdd 2.0469e-16
Cw143 sn10 vss 4.09106e-15
Cw144 sn11 vdd 2.0469e-16
Cw145 sn11 vss 4.11636e-15
Cw146 vdd vrst 3.7747e-16
Cw147 vdd vss 1.43493e-14
Cw148 vrst vss 3.17307e-15
.ends pixel_quad
