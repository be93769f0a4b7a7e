* GENERATED FILE - DO NOT EDIT. Written by channel/rlgc.py (python3 channel/rlgc.py);
* tests/test_channel.py checks that it equals a fresh generation.
* CONDAX board channels (bench side): 40 ohm FR-4-class stripline, er 4.0, tan d 0.02,
* 60% skin / 40% dielectric loss at 800 MHz. Lossless T lines (TRA) carry the delay;
* constant-resistance bridged-T cells carry the loss (R-L skin and R-C Debye fits).
* Pad capacitance (200 fF) is NOT included: pad_esd and the DRAM model carry it.
* ch_short: board 383.50 mm, 2 cells (loss scale 0.8805), designed loss 3.000 dB at 800 MHz, bulk delay 2.4304 ns
* ch_long, ch_long_single: bond wire 1 nH + package 12 mm 50 ohm 80 ps at port a (controller end),
*   board 1118.89 mm, 4 cells (loss scale 0.8608), designed loss 9.000 dB at 800 MHz, bulk delay 7.1657 ns
* ch_long coupling at each cell boundary and in the package: 25 ps coupled L-C pieces, Cm/C = 0.1, K = 0.033 for each neighbour
* ports: a = controller end, b = DRAM end

.subckt ch_short a b vss
Rxr1 a xr1 0.844171
Rx4 xr1 xm3 40
Rx5 xm3 xo2 40
Rx7 xr1 xz6 0.323017
Lx8 xr1 xz6 1.71366e-08
Rx10 xm3 xy9 4953.3
Cx11 xy9 vss 1.07104e-11
Rx13 xz6 xz12 0.223145
Lx14 xz6 xz12 2.87643e-09
Rx16 xm3 xy15 7170.22
Cx17 xy15 vss 1.79777e-12
Rx19 xz12 xz18 0.708357
Lx20 xz12 xz18 2.21863e-09
Rx22 xm3 xy21 2258.75
Cx23 xy21 vss 1.38665e-12
Rx25 xz18 xz24 1.6273
Lx26 xz18 xz24 1.23842e-09
Rx28 xm3 xy27 983.221
Cx29 xy27 vss 7.74014e-13
Rx31 xz24 xz30 4.3896
Lx32 xz24 xz30 8.11694e-10
Rx34 xm3 xy33 364.498
Cx35 xy33 vss 5.07309e-13
Rx37 xz30 xz36 13.9291
Lx38 xz30 xz36 6.2583e-10
Rx40 xm3 xy39 114.868
Cx41 xy39 vss 3.91144e-13
Rx43 xz36 xz42 43.4264
Lx44 xz36 xz42 4.74084e-10
Rx46 xm3 xy45 36.844
Cx47 xy45 vss 2.96303e-13
Rx48 xz42 xo2 249.593
Lx49 xz42 xo2 6.62066e-10
Rx51 xm3 xy50 6.41044
Cx52 xy50 vss 4.13791e-13
Tx54 xo2 vss xt53 vss z0=40 td=2.43041e-09 rel=10
Rxr55 xt53 xr55 0.844171
Rx57 xr55 xm56 40
Rx58 xm56 b 40
Rx60 xr55 xz59 0.323017
Lx61 xr55 xz59 1.71366e-08
Rx63 xm56 xy62 4953.3
Cx64 xy62 vss 1.07104e-11
Rx66 xz59 xz65 0.223145
Lx67 xz59 xz65 2.87643e-09
Rx69 xm56 xy68 7170.22
Cx70 xy68 vss 1.79777e-12
Rx72 xz65 xz71 0.708357
Lx73 xz65 xz71 2.21863e-09
Rx75 xm56 xy74 2258.75
Cx76 xy74 vss 1.38665e-12
Rx78 xz71 xz77 1.6273
Lx79 xz71 xz77 1.23842e-09
Rx81 xm56 xy80 983.221
Cx82 xy80 vss 7.74014e-13
Rx84 xz77 xz83 4.3896
Lx85 xz77 xz83 8.11694e-10
Rx87 xm56 xy86 364.498
Cx88 xy86 vss 5.07309e-13
Rx90 xz83 xz89 13.9291
Lx91 xz83 xz89 6.2583e-10
Rx93 xm56 xy92 114.868
Cx94 xy92 vss 3.91144e-13
Rx96 xz89 xz95 43.4264
Lx97 xz89 xz95 4.74084e-10
Rx99 xm56 xy98 36.844
Cx100 xy98 vss 2.96303e-13
Rx101 xz95 b 249.593
Lx102 xz95 b 6.62066e-10
Rx104 xm56 xy103 6.41044
Cx105 xy103 vss 4.13791e-13
.ends ch_short

.subckt ch_long_single a b vss
Lx2 a xw1 1e-09
Tx4 xw1 vss xt3 vss z0=50 td=4.97904e-11 rel=10
Rxr5 xt3 xr5 0.12
Rx8 xr5 xm7 50
Rx9 xm7 xo6 50
Rx11 xr5 xz10 0.0565114
Lx12 xr5 xz10 2.99802e-09
Rx14 xm7 xy13 44238.9
Cx15 xy13 vss 1.19921e-12
Rx17 xz10 xz16 0.036817
Lx18 xz10 xz16 4.74585e-10
Rx20 xm7 xy19 67903.5
Cx21 xy19 vss 1.89834e-13
Rx23 xz16 xz22 0.114426
Lx24 xz16 xz22 3.58392e-10
Rx26 xm7 xy25 21848.2
Cx27 xy25 vss 1.43357e-13
Rx29 xz22 xz28 0.241728
Lx30 xz22 xz28 1.83962e-10
Rx32 xm7 xy31 10342.2
Cx33 xy31 vss 7.35846e-14
Rx35 xz28 xz34 0.585228
Lx36 xz28 xz34 1.08216e-10
Rx38 xm7 xy37 4271.84
Cx39 xy37 vss 4.32865e-14
Rx41 xz34 xz40 1.67401
Lx42 xz34 xz40 7.52131e-11
Rx44 xm7 xy43 1493.42
Cx45 xy43 vss 3.00853e-14
Rx47 xz40 xz46 4.42404
Lx48 xz40 xz46 4.8297e-11
Rx50 xm7 xy49 565.095
Cx51 xy49 vss 1.93188e-14
Rx52 xz46 xo6 26.1467
Lx53 xz46 xo6 6.93564e-11
Rx55 xm7 xy54 95.6142
Cx56 xy54 vss 2.77426e-14
Cx58 xo6 vss 5e-13
Lx59 xo6 xc57 1.25e-09
Rxr60 xc57 xr60 1.20388
Rx63 xr60 xm62 40
Rx64 xm62 xo61 40
Rx66 xr60 xz65 0.460656
Lx67 xr60 xz65 2.44386e-08
Rx69 xm62 xy68 3473.31
Cx70 xy68 vss 1.52741e-11
Rx72 xz65 xz71 0.318228
Lx73 xz65 xz71 4.10209e-09
Rx75 xm62 xy74 5027.83
Cx76 xy74 vss 2.56381e-12
Rx78 xz71 xz77 1.01019
Lx79 xz71 xz77 3.164e-09
Rx81 xm62 xy80 1583.86
Cx82 xy80 vss 1.9775e-12
Rx84 xz77 xz83 2.32071
Lx85 xz77 xz83 1.76612e-09
Rx87 xm62 xy86 689.445
Cx88 xy86 vss 1.10383e-12
Rx90 xz83 xz89 6.26003
Lx91 xz83 xz89 1.15756e-09
Rx93 xm62 xy92 255.59
Cx94 xy92 vss 7.23476e-13
Rx96 xz89 xz95 19.8643
Lx97 xz89 xz95 8.925e-10
Rx99 xm62 xy98 80.5465
Cx100 xy98 vss 5.57812e-13
Rx102 xz95 xz101 61.9306
Lx103 xz95 xz101 6.76094e-10
Rx105 xm62 xy104 25.8354
Cx106 xy104 vss 4.22559e-13
Rx107 xz101 xo61 355.946
Lx108 xz101 xo61 9.44176e-10
Rx110 xm62 xy109 4.49507
Cx111 xy109 vss 5.9011e-13
Cx113 xo61 vss 6.25e-13
Lx114 xo61 xc112 1e-09
Tx116 xc112 vss xt115 vss z0=40 td=2.3303e-09 rel=10
Rxr117 xt115 xr117 1.20388
Rx120 xr117 xm119 40
Rx121 xm119 xo118 40
Rx123 xr117 xz122 0.460656
Lx124 xr117 xz122 2.44386e-08
Rx126 xm119 xy125 3473.31
Cx127 xy125 vss 1.52741e-11
Rx129 xz122 xz128 0.318228
Lx130 xz122 xz128 4.10209e-09
Rx132 xm119 xy131 5027.83
Cx133 xy131 vss 2.56381e-12
Rx135 xz128 xz134 1.01019
Lx136 xz128 xz134 3.164e-09
Rx138 xm119 xy137 1583.86
Cx139 xy137 vss 1.9775e-12
Rx141 xz134 xz140 2.32071
Lx142 xz134 xz140 1.76612e-09
Rx144 xm119 xy143 689.445
Cx145 xy143 vss 1.10383e-12
Rx147 xz140 xz146 6.26003
Lx148 xz140 xz146 1.15756e-09
Rx150 xm119 xy149 255.59
Cx151 xy149 vss 7.23476e-13
Rx153 xz146 xz152 19.8643
Lx154 xz146 xz152 8.925e-10
Rx156 xm119 xy155 80.5465
Cx157 xy155 vss 5.57812e-13
Rx159 xz152 xz158 61.9306
Lx160 xz152 xz158 6.76094e-10
Rx162 xm119 xy161 25.8354
Cx163 xy161 vss 4.22559e-13
Rx164 xz158 xo118 355.946
Lx165 xz158 xo118 9.44176e-10
Rx167 xm119 xy166 4.49507
Cx168 xy166 vss 5.9011e-13
Cx170 xo118 vss 6.25e-13
Lx171 xo118 xc169 1e-09
Tx173 xc169 vss xt172 vss z0=40 td=2.3303e-09 rel=10
Rxr174 xt172 xr174 1.20388
Rx177 xr174 xm176 40
Rx178 xm176 xo175 40
Rx180 xr174 xz179 0.460656
Lx181 xr174 xz179 2.44386e-08
Rx183 xm176 xy182 3473.31
Cx184 xy182 vss 1.52741e-11
Rx186 xz179 xz185 0.318228
Lx187 xz179 xz185 4.10209e-09
Rx189 xm176 xy188 5027.83
Cx190 xy188 vss 2.56381e-12
Rx192 xz185 xz191 1.01019
Lx193 xz185 xz191 3.164e-09
Rx195 xm176 xy194 1583.86
Cx196 xy194 vss 1.9775e-12
Rx198 xz191 xz197 2.32071
Lx199 xz191 xz197 1.76612e-09
Rx201 xm176 xy200 689.445
Cx202 xy200 vss 1.10383e-12
Rx204 xz197 xz203 6.26003
Lx205 xz197 xz203 1.15756e-09
Rx207 xm176 xy206 255.59
Cx208 xy206 vss 7.23476e-13
Rx210 xz203 xz209 19.8643
Lx211 xz203 xz209 8.925e-10
Rx213 xm176 xy212 80.5465
Cx214 xy212 vss 5.57812e-13
Rx216 xz209 xz215 61.9306
Lx217 xz209 xz215 6.76094e-10
Rx219 xm176 xy218 25.8354
Cx220 xy218 vss 4.22559e-13
Rx221 xz215 xo175 355.946
Lx222 xz215 xo175 9.44176e-10
Rx224 xm176 xy223 4.49507
Cx225 xy223 vss 5.9011e-13
Cx227 xo175 vss 6.25e-13
Lx228 xo175 xc226 1e-09
Tx230 xc226 vss xt229 vss z0=40 td=2.3303e-09 rel=10
Rxr231 xt229 xr231 1.20388
Rx234 xr231 xm233 40
Rx235 xm233 xo232 40
Rx237 xr231 xz236 0.460656
Lx238 xr231 xz236 2.44386e-08
Rx240 xm233 xy239 3473.31
Cx241 xy239 vss 1.52741e-11
Rx243 xz236 xz242 0.318228
Lx244 xz236 xz242 4.10209e-09
Rx246 xm233 xy245 5027.83
Cx247 xy245 vss 2.56381e-12
Rx249 xz242 xz248 1.01019
Lx250 xz242 xz248 3.164e-09
Rx252 xm233 xy251 1583.86
Cx253 xy251 vss 1.9775e-12
Rx255 xz248 xz254 2.32071
Lx256 xz248 xz254 1.76612e-09
Rx258 xm233 xy257 689.445
Cx259 xy257 vss 1.10383e-12
Rx261 xz254 xz260 6.26003
Lx262 xz254 xz260 1.15756e-09
Rx264 xm233 xy263 255.59
Cx265 xy263 vss 7.23476e-13
Rx267 xz260 xz266 19.8643
Lx268 xz260 xz266 8.925e-10
Rx270 xm233 xy269 80.5465
Cx271 xy269 vss 5.57812e-13
Rx273 xz266 xz272 61.9306
Lx274 xz266 xz272 6.76094e-10
Rx276 xm233 xy275 25.8354
Cx277 xy275 vss 4.22559e-13
Rx278 xz272 xo232 355.946
Lx279 xz272 xo232 9.44176e-10
Rx281 xm233 xy280 4.49507
Cx282 xy280 vss 5.9011e-13
Cx283 xo232 vss 6.25e-13
Lx284 xo232 b 1e-09
.ends ch_long_single

.subckt ch_long a b n1a n1b n2a n2b vss
Lv2 a vw1 1e-09
Lp4 n1a pw3 1e-09
Lq6 n2a qw5 1e-09
Tv8 vw1 vss vt7 vss z0=50 td=4.97904e-11 rel=10
Tp10 pw3 vss pt9 vss z0=50 td=4.97904e-11 rel=10
Tq12 qw5 vss qt11 vss z0=50 td=4.97904e-11 rel=10
Rvr13 vt7 vr13 0.12
Rv16 vr13 vm15 50
Rv17 vm15 vo14 50
Rv19 vr13 vz18 0.0565114
Lv20 vr13 vz18 2.99802e-09
Rv22 vm15 vy21 44238.9
Cv23 vy21 vss 1.19921e-12
Rv25 vz18 vz24 0.036817
Lv26 vz18 vz24 4.74585e-10
Rv28 vm15 vy27 67903.5
Cv29 vy27 vss 1.89834e-13
Rv31 vz24 vz30 0.114426
Lv32 vz24 vz30 3.58392e-10
Rv34 vm15 vy33 21848.2
Cv35 vy33 vss 1.43357e-13
Rv37 vz30 vz36 0.241728
Lv38 vz30 vz36 1.83962e-10
Rv40 vm15 vy39 10342.2
Cv41 vy39 vss 7.35846e-14
Rv43 vz36 vz42 0.585228
Lv44 vz36 vz42 1.08216e-10
Rv46 vm15 vy45 4271.84
Cv47 vy45 vss 4.32865e-14
Rv49 vz42 vz48 1.67401
Lv50 vz42 vz48 7.52131e-11
Rv52 vm15 vy51 1493.42
Cv53 vy51 vss 3.00853e-14
Rv55 vz48 vz54 4.42404
Lv56 vz48 vz54 4.8297e-11
Rv58 vm15 vy57 565.095
Cv59 vy57 vss 1.93188e-14
Rv60 vz54 vo14 26.1467
Lv61 vz54 vo14 6.93564e-11
Rv63 vm15 vy62 95.6142
Cv64 vy62 vss 2.77426e-14
Rpr65 pt9 pr65 0.12
Rp68 pr65 pm67 50
Rp69 pm67 po66 50
Rp71 pr65 pz70 0.0565114
Lp72 pr65 pz70 2.99802e-09
Rp74 pm67 py73 44238.9
Cp75 py73 vss 1.19921e-12
Rp77 pz70 pz76 0.036817
Lp78 pz70 pz76 4.74585e-10
Rp80 pm67 py79 67903.5
Cp81 py79 vss 1.89834e-13
Rp83 pz76 pz82 0.114426
Lp84 pz76 pz82 3.58392e-10
Rp86 pm67 py85 21848.2
Cp87 py85 vss 1.43357e-13
Rp89 pz82 pz88 0.241728
Lp90 pz82 pz88 1.83962e-10
Rp92 pm67 py91 10342.2
Cp93 py91 vss 7.35846e-14
Rp95 pz88 pz94 0.585228
Lp96 pz88 pz94 1.08216e-10
Rp98 pm67 py97 4271.84
Cp99 py97 vss 4.32865e-14
Rp101 pz94 pz100 1.67401
Lp102 pz94 pz100 7.52131e-11
Rp104 pm67 py103 1493.42
Cp105 py103 vss 3.00853e-14
Rp107 pz100 pz106 4.42404
Lp108 pz100 pz106 4.8297e-11
Rp110 pm67 py109 565.095
Cp111 py109 vss 1.93188e-14
Rp112 pz106 po66 26.1467
Lp113 pz106 po66 6.93564e-11
Rp115 pm67 py114 95.6142
Cp116 py114 vss 2.77426e-14
Rqr117 qt11 qr117 0.12
Rq120 qr117 qm119 50
Rq121 qm119 qo118 50
Rq123 qr117 qz122 0.0565114
Lq124 qr117 qz122 2.99802e-09
Rq126 qm119 qy125 44238.9
Cq127 qy125 vss 1.19921e-12
Rq129 qz122 qz128 0.036817
Lq130 qz122 qz128 4.74585e-10
Rq132 qm119 qy131 67903.5
Cq133 qy131 vss 1.89834e-13
Rq135 qz128 qz134 0.114426
Lq136 qz128 qz134 3.58392e-10
Rq138 qm119 qy137 21848.2
Cq139 qy137 vss 1.43357e-13
Rq141 qz134 qz140 0.241728
Lq142 qz134 qz140 1.83962e-10
Rq144 qm119 qy143 10342.2
Cq145 qy143 vss 7.35846e-14
Rq147 qz140 qz146 0.585228
Lq148 qz140 qz146 1.08216e-10
Rq150 qm119 qy149 4271.84
Cq151 qy149 vss 4.32865e-14
Rq153 qz146 qz152 1.67401
Lq154 qz146 qz152 7.52131e-11
Rq156 qm119 qy155 1493.42
Cq157 qy155 vss 3.00853e-14
Rq159 qz152 qz158 4.42404
Lq160 qz152 qz158 4.8297e-11
Rq162 qm119 qy161 565.095
Cq163 qy161 vss 1.93188e-14
Rq164 qz158 qo118 26.1467
Lq165 qz158 qo118 6.93564e-11
Rq167 qm119 qy166 95.6142
Cq168 qy166 vss 2.77426e-14
Cv170 vo14 vss 4e-13
Lv171 vo14 vc169 1.25e-09
Cp173 po66 vss 4.5e-13
Lp174 po66 pc172 1.25e-09
Cq176 qo118 vss 4.5e-13
Lq177 qo118 qc175 1.25e-09
Cm178 vo14 po66 5e-14
Cm179 vo14 qo118 5e-14
Km180 Lv171 Lp174 0.033
Km181 Lv171 Lq177 0.033
Rvr182 vc169 vr182 1.20388
Rv185 vr182 vm184 40
Rv186 vm184 vo183 40
Rv188 vr182 vz187 0.460656
Lv189 vr182 vz187 2.44386e-08
Rv191 vm184 vy190 3473.31
Cv192 vy190 vss 1.52741e-11
Rv194 vz187 vz193 0.318228
Lv195 vz187 vz193 4.10209e-09
Rv197 vm184 vy196 5027.83
Cv198 vy196 vss 2.56381e-12
Rv200 vz193 vz199 1.01019
Lv201 vz193 vz199 3.164e-09
Rv203 vm184 vy202 1583.86
Cv204 vy202 vss 1.9775e-12
Rv206 vz199 vz205 2.32071
Lv207 vz199 vz205 1.76612e-09
Rv209 vm184 vy208 689.445
Cv210 vy208 vss 1.10383e-12
Rv212 vz205 vz211 6.26003
Lv213 vz205 vz211 1.15756e-09
Rv215 vm184 vy214 255.59
Cv216 vy214 vss 7.23476e-13
Rv218 vz211 vz217 19.8643
Lv219 vz211 vz217 8.925e-10
Rv221 vm184 vy220 80.5465
Cv222 vy220 vss 5.57812e-13
Rv224 vz217 vz223 61.9306
Lv225 vz217 vz223 6.76094e-10
Rv227 vm184 vy226 25.8354
Cv228 vy226 vss 4.22559e-13
Rv229 vz223 vo183 355.946
Lv230 vz223 vo183 9.44176e-10
Rv232 vm184 vy231 4.49507
Cv233 vy231 vss 5.9011e-13
Rpr234 pc172 pr234 1.20388
Rp237 pr234 pm236 40
Rp238 pm236 po235 40
Rp240 pr234 pz239 0.460656
Lp241 pr234 pz239 2.44386e-08
Rp243 pm236 py242 3473.31
Cp244 py242 vss 1.52741e-11
Rp246 pz239 pz245 0.318228
Lp247 pz239 pz245 4.10209e-09
Rp249 pm236 py248 5027.83
Cp250 py248 vss 2.56381e-12
Rp252 pz245 pz251 1.01019
Lp253 pz245 pz251 3.164e-09
Rp255 pm236 py254 1583.86
Cp256 py254 vss 1.9775e-12
Rp258 pz251 pz257 2.32071
Lp259 pz251 pz257 1.76612e-09
Rp261 pm236 py260 689.445
Cp262 py260 vss 1.10383e-12
Rp264 pz257 pz263 6.26003
Lp265 pz257 pz263 1.15756e-09
Rp267 pm236 py266 255.59
Cp268 py266 vss 7.23476e-13
Rp270 pz263 pz269 19.8643
Lp271 pz263 pz269 8.925e-10
Rp273 pm236 py272 80.5465
Cp274 py272 vss 5.57812e-13
Rp276 pz269 pz275 61.9306
Lp277 pz269 pz275 6.76094e-10
Rp279 pm236 py278 25.8354
Cp280 py278 vss 4.22559e-13
Rp281 pz275 po235 355.946
Lp282 pz275 po235 9.44176e-10
Rp284 pm236 py283 4.49507
Cp285 py283 vss 5.9011e-13
Rqr286 qc175 qr286 1.20388
Rq289 qr286 qm288 40
Rq290 qm288 qo287 40
Rq292 qr286 qz291 0.460656
Lq293 qr286 qz291 2.44386e-08
Rq295 qm288 qy294 3473.31
Cq296 qy294 vss 1.52741e-11
Rq298 qz291 qz297 0.318228
Lq299 qz291 qz297 4.10209e-09
Rq301 qm288 qy300 5027.83
Cq302 qy300 vss 2.56381e-12
Rq304 qz297 qz303 1.01019
Lq305 qz297 qz303 3.164e-09
Rq307 qm288 qy306 1583.86
Cq308 qy306 vss 1.9775e-12
Rq310 qz303 qz309 2.32071
Lq311 qz303 qz309 1.76612e-09
Rq313 qm288 qy312 689.445
Cq314 qy312 vss 1.10383e-12
Rq316 qz309 qz315 6.26003
Lq317 qz309 qz315 1.15756e-09
Rq319 qm288 qy318 255.59
Cq320 qy318 vss 7.23476e-13
Rq322 qz315 qz321 19.8643
Lq323 qz315 qz321 8.925e-10
Rq325 qm288 qy324 80.5465
Cq326 qy324 vss 5.57812e-13
Rq328 qz321 qz327 61.9306
Lq329 qz321 qz327 6.76094e-10
Rq331 qm288 qy330 25.8354
Cq332 qy330 vss 4.22559e-13
Rq333 qz327 qo287 355.946
Lq334 qz327 qo287 9.44176e-10
Rq336 qm288 qy335 4.49507
Cq337 qy335 vss 5.9011e-13
Cv339 vo183 vss 5e-13
Lv340 vo183 vc338 1e-09
Cp342 po235 vss 5.625e-13
Lp343 po235 pc341 1e-09
Cq345 qo287 vss 5.625e-13
Lq346 qo287 qc344 1e-09
Cm347 vo183 po235 6.25e-14
Cm348 vo183 qo287 6.25e-14
Km349 Lv340 Lp343 0.033
Km350 Lv340 Lq346 0.033
Tv352 vc338 vss vt351 vss z0=40 td=2.3303e-09 rel=10
Tp354 pc341 vss pt353 vss z0=40 td=2.3303e-09 rel=10
Tq356 qc344 vss qt355 vss z0=40 td=2.3303e-09 rel=10
Rvr357 vt351 vr357 1.20388
Rv360 vr357 vm359 40
Rv361 vm359 vo358 40
Rv363 vr357 vz362 0.460656
Lv364 vr357 vz362 2.44386e-08
Rv366 vm359 vy365 3473.31
Cv367 vy365 vss 1.52741e-11
Rv369 vz362 vz368 0.318228
Lv370 vz362 vz368 4.10209e-09
Rv372 vm359 vy371 5027.83
Cv373 vy371 vss 2.56381e-12
Rv375 vz368 vz374 1.01019
Lv376 vz368 vz374 3.164e-09
Rv378 vm359 vy377 1583.86
Cv379 vy377 vss 1.9775e-12
Rv381 vz374 vz380 2.32071
Lv382 vz374 vz380 1.76612e-09
Rv384 vm359 vy383 689.445
Cv385 vy383 vss 1.10383e-12
Rv387 vz380 vz386 6.26003
Lv388 vz380 vz386 1.15756e-09
Rv390 vm359 vy389 255.59
Cv391 vy389 vss 7.23476e-13
Rv393 vz386 vz392 19.8643
Lv394 vz386 vz392 8.925e-10
Rv396 vm359 vy395 80.5465
Cv397 vy395 vss 5.57812e-13
Rv399 vz392 vz398 61.9306
Lv400 vz392 vz398 6.76094e-10
Rv402 vm359 vy401 25.8354
Cv403 vy401 vss 4.22559e-13
Rv404 vz398 vo358 355.946
Lv405 vz398 vo358 9.44176e-10
Rv407 vm359 vy406 4.49507
Cv408 vy406 vss 5.9011e-13
Rpr409 pt353 pr409 1.20388
Rp412 pr409 pm411 40
Rp413 pm411 po410 40
Rp415 pr409 pz414 0.460656
Lp416 pr409 pz414 2.44386e-08
Rp418 pm411 py417 3473.31
Cp419 py417 vss 1.52741e-11
Rp421 pz414 pz420 0.318228
Lp422 pz414 pz420 4.10209e-09
Rp424 pm411 py423 5027.83
Cp425 py423 vss 2.56381e-12
Rp427 pz420 pz426 1.01019
Lp428 pz420 pz426 3.164e-09
Rp430 pm411 py429 1583.86
Cp431 py429 vss 1.9775e-12
Rp433 pz426 pz432 2.32071
Lp434 pz426 pz432 1.76612e-09
Rp436 pm411 py435 689.445
Cp437 py435 vss 1.10383e-12
Rp439 pz432 pz438 6.26003
Lp440 pz432 pz438 1.15756e-09
Rp442 pm411 py441 255.59
Cp443 py441 vss 7.23476e-13
Rp445 pz438 pz444 19.8643
Lp446 pz438 pz444 8.925e-10
Rp448 pm411 py447 80.5465
Cp449 py447 vss 5.57812e-13
Rp451 pz444 pz450 61.9306
Lp452 pz444 pz450 6.76094e-10
Rp454 pm411 py453 25.8354
Cp455 py453 vss 4.22559e-13
Rp456 pz450 po410 355.946
Lp457 pz450 po410 9.44176e-10
Rp459 pm411 py458 4.49507
Cp460 py458 vss 5.9011e-13
Rqr461 qt355 qr461 1.20388
Rq464 qr461 qm463 40
Rq465 qm463 qo462 40
Rq467 qr461 qz466 0.460656
Lq468 qr461 qz466 2.44386e-08
Rq470 qm463 qy469 3473.31
Cq471 qy469 vss 1.52741e-11
Rq473 qz466 qz472 0.318228
Lq474 qz466 qz472 4.10209e-09
Rq476 qm463 qy475 5027.83
Cq477 qy475 vss 2.56381e-12
Rq479 qz472 qz478 1.01019
Lq480 qz472 qz478 3.164e-09
Rq482 qm463 qy481 1583.86
Cq483 qy481 vss 1.9775e-12
Rq485 qz478 qz484 2.32071
Lq486 qz478 qz484 1.76612e-09
Rq488 qm463 qy487 689.445
Cq489 qy487 vss 1.10383e-12
Rq491 qz484 qz490 6.26003
Lq492 qz484 qz490 1.15756e-09
Rq494 qm463 qy493 255.59
Cq495 qy493 vss 7.23476e-13
Rq497 qz490 qz496 19.8643
Lq498 qz490 qz496 8.925e-10
Rq500 qm463 qy499 80.5465
Cq501 qy499 vss 5.57812e-13
Rq503 qz496 qz502 61.9306
Lq504 qz496 qz502 6.76094e-10
Rq506 qm463 qy505 25.8354
Cq507 qy505 vss 4.22559e-13
Rq508 qz502 qo462 355.946
Lq509 qz502 qo462 9.44176e-10
Rq511 qm463 qy510 4.49507
Cq512 qy510 vss 5.9011e-13
Cv514 vo358 vss 5e-13
Lv515 vo358 vc513 1e-09
Cp517 po410 vss 5.625e-13
Lp518 po410 pc516 1e-09
Cq520 qo462 vss 5.625e-13
Lq521 qo462 qc519 1e-09
Cm522 vo358 po410 6.25e-14
Cm523 vo358 qo462 6.25e-14
Km524 Lv515 Lp518 0.033
Km525 Lv515 Lq521 0.033
Tv527 vc513 vss vt526 vss z0=40 td=2.3303e-09 rel=10
Tp529 pc516 vss pt528 vss z0=40 td=2.3303e-09 rel=10
Tq531 qc519 vss qt530 vss z0=40 td=2.3303e-09 rel=10
Rvr532 vt526 vr532 1.20388
Rv535 vr532 vm534 40
Rv536 vm534 vo533 40
Rv538 vr532 vz537 0.460656
Lv539 vr532 vz537 2.44386e-08
Rv541 vm534 vy540 3473.31
Cv542 vy540 vss 1.52741e-11
Rv544 vz537 vz543 0.318228
Lv545 vz537 vz543 4.10209e-09
Rv547 vm534 vy546 5027.83
Cv548 vy546 vss 2.56381e-12
Rv550 vz543 vz549 1.01019
Lv551 vz543 vz549 3.164e-09
Rv553 vm534 vy552 1583.86
Cv554 vy552 vss 1.9775e-12
Rv556 vz549 vz555 2.32071
Lv557 vz549 vz555 1.76612e-09
Rv559 vm534 vy558 689.445
Cv560 vy558 vss 1.10383e-12
Rv562 vz555 vz561 6.26003
Lv563 vz555 vz561 1.15756e-09
Rv565 vm534 vy564 255.59
Cv566 vy564 vss 7.23476e-13
Rv568 vz561 vz567 19.8643
Lv569 vz561 vz567 8.925e-10
Rv571 vm534 vy570 80.5465
Cv572 vy570 vss 5.57812e-13
Rv574 vz567 vz573 61.9306
Lv575 vz567 vz573 6.76094e-10
Rv577 vm534 vy576 25.8354
Cv578 vy576 vss 4.22559e-13
Rv579 vz573 vo533 355.946
Lv580 vz573 vo533 9.44176e-10
Rv582 vm534 vy581 4.49507
Cv583 vy581 vss 5.9011e-13
Rpr584 pt528 pr584 1.20388
Rp587 pr584 pm586 40
Rp588 pm586 po585 40
Rp590 pr584 pz589 0.460656
Lp591 pr584 pz589 2.44386e-08
Rp593 pm586 py592 3473.31
Cp594 py592 vss 1.52741e-11
Rp596 pz589 pz595 0.318228
Lp597 pz589 pz595 4.10209e-09
Rp599 pm586 py598 5027.83
Cp600 py598 vss 2.56381e-12
Rp602 pz595 pz601 1.01019
Lp603 pz595 pz601 3.164e-09
Rp605 pm586 py604 1583.86
Cp606 py604 vss 1.9775e-12
Rp608 pz601 pz607 2.32071
Lp609 pz601 pz607 1.76612e-09
Rp611 pm586 py610 689.445
Cp612 py610 vss 1.10383e-12
Rp614 pz607 pz613 6.26003
Lp615 pz607 pz613 1.15756e-09
Rp617 pm586 py616 255.59
Cp618 py616 vss 7.23476e-13
Rp620 pz613 pz619 19.8643
Lp621 pz613 pz619 8.925e-10
Rp623 pm586 py622 80.5465
Cp624 py622 vss 5.57812e-13
Rp626 pz619 pz625 61.9306
Lp627 pz619 pz625 6.76094e-10
Rp629 pm586 py628 25.8354
Cp630 py628 vss 4.22559e-13
Rp631 pz625 po585 355.946
Lp632 pz625 po585 9.44176e-10
Rp634 pm586 py633 4.49507
Cp635 py633 vss 5.9011e-13
Rqr636 qt530 qr636 1.20388
Rq639 qr636 qm638 40
Rq640 qm638 qo637 40
Rq642 qr636 qz641 0.460656
Lq643 qr636 qz641 2.44386e-08
Rq645 qm638 qy644 3473.31
Cq646 qy644 vss 1.52741e-11
Rq648 qz641 qz647 0.318228
Lq649 qz641 qz647 4.10209e-09
Rq651 qm638 qy650 5027.83
Cq652 qy650 vss 2.56381e-12
Rq654 qz647 qz653 1.01019
Lq655 qz647 qz653 3.164e-09
Rq657 qm638 qy656 1583.86
Cq658 qy656 vss 1.9775e-12
Rq660 qz653 qz659 2.32071
Lq661 qz653 qz659 1.76612e-09
Rq663 qm638 qy662 689.445
Cq664 qy662 vss 1.10383e-12
Rq666 qz659 qz665 6.26003
Lq667 qz659 qz665 1.15756e-09
Rq669 qm638 qy668 255.59
Cq670 qy668 vss 7.23476e-13
Rq672 qz665 qz671 19.8643
Lq673 qz665 qz671 8.925e-10
Rq675 qm638 qy674 80.5465
Cq676 qy674 vss 5.57812e-13
Rq678 qz671 qz677 61.9306
Lq679 qz671 qz677 6.76094e-10
Rq681 qm638 qy680 25.8354
Cq682 qy680 vss 4.22559e-13
Rq683 qz677 qo637 355.946
Lq684 qz677 qo637 9.44176e-10
Rq686 qm638 qy685 4.49507
Cq687 qy685 vss 5.9011e-13
Cv689 vo533 vss 5e-13
Lv690 vo533 vc688 1e-09
Cp692 po585 vss 5.625e-13
Lp693 po585 pc691 1e-09
Cq695 qo637 vss 5.625e-13
Lq696 qo637 qc694 1e-09
Cm697 vo533 po585 6.25e-14
Cm698 vo533 qo637 6.25e-14
Km699 Lv690 Lp693 0.033
Km700 Lv690 Lq696 0.033
Tv702 vc688 vss vt701 vss z0=40 td=2.3303e-09 rel=10
Tp704 pc691 vss pt703 vss z0=40 td=2.3303e-09 rel=10
Tq706 qc694 vss qt705 vss z0=40 td=2.3303e-09 rel=10
Rvr707 vt701 vr707 1.20388
Rv710 vr707 vm709 40
Rv711 vm709 vo708 40
Rv713 vr707 vz712 0.460656
Lv714 vr707 vz712 2.44386e-08
Rv716 vm709 vy715 3473.31
Cv717 vy715 vss 1.52741e-11
Rv719 vz712 vz718 0.318228
Lv720 vz712 vz718 4.10209e-09
Rv722 vm709 vy721 5027.83
Cv723 vy721 vss 2.56381e-12
Rv725 vz718 vz724 1.01019
Lv726 vz718 vz724 3.164e-09
Rv728 vm709 vy727 1583.86
Cv729 vy727 vss 1.9775e-12
Rv731 vz724 vz730 2.32071
Lv732 vz724 vz730 1.76612e-09
Rv734 vm709 vy733 689.445
Cv735 vy733 vss 1.10383e-12
Rv737 vz730 vz736 6.26003
Lv738 vz730 vz736 1.15756e-09
Rv740 vm709 vy739 255.59
Cv741 vy739 vss 7.23476e-13
Rv743 vz736 vz742 19.8643
Lv744 vz736 vz742 8.925e-10
Rv746 vm709 vy745 80.5465
Cv747 vy745 vss 5.57812e-13
Rv749 vz742 vz748 61.9306
Lv750 vz742 vz748 6.76094e-10
Rv752 vm709 vy751 25.8354
Cv753 vy751 vss 4.22559e-13
Rv754 vz748 vo708 355.946
Lv755 vz748 vo708 9.44176e-10
Rv757 vm709 vy756 4.49507
Cv758 vy756 vss 5.9011e-13
Rpr759 pt703 pr759 1.20388
Rp762 pr759 pm761 40
Rp763 pm761 po760 40
Rp765 pr759 pz764 0.460656
Lp766 pr759 pz764 2.44386e-08
Rp768 pm761 py767 3473.31
Cp769 py767 vss 1.52741e-11
Rp771 pz764 pz770 0.318228
Lp772 pz764 pz770 4.10209e-09
Rp774 pm761 py773 5027.83
Cp775 py773 vss 2.56381e-12
Rp777 pz770 pz776 1.01019
Lp778 pz770 pz776 3.164e-09
Rp780 pm761 py779 1583.86
Cp781 py779 vss 1.9775e-12
Rp783 pz776 pz782 2.32071
Lp784 pz776 pz782 1.76612e-09
Rp786 pm761 py785 689.445
Cp787 py785 vss 1.10383e-12
Rp789 pz782 pz788 6.26003
Lp790 pz782 pz788 1.15756e-09
Rp792 pm761 py791 255.59
Cp793 py791 vss 7.23476e-13
Rp795 pz788 pz794 19.8643
Lp796 pz788 pz794 8.925e-10
Rp798 pm761 py797 80.5465
Cp799 py797 vss 5.57812e-13
Rp801 pz794 pz800 61.9306
Lp802 pz794 pz800 6.76094e-10
Rp804 pm761 py803 25.8354
Cp805 py803 vss 4.22559e-13
Rp806 pz800 po760 355.946
Lp807 pz800 po760 9.44176e-10
Rp809 pm761 py808 4.49507
Cp810 py808 vss 5.9011e-13
Rqr811 qt705 qr811 1.20388
Rq814 qr811 qm813 40
Rq815 qm813 qo812 40
Rq817 qr811 qz816 0.460656
Lq818 qr811 qz816 2.44386e-08
Rq820 qm813 qy819 3473.31
Cq821 qy819 vss 1.52741e-11
Rq823 qz816 qz822 0.318228
Lq824 qz816 qz822 4.10209e-09
Rq826 qm813 qy825 5027.83
Cq827 qy825 vss 2.56381e-12
Rq829 qz822 qz828 1.01019
Lq830 qz822 qz828 3.164e-09
Rq832 qm813 qy831 1583.86
Cq833 qy831 vss 1.9775e-12
Rq835 qz828 qz834 2.32071
Lq836 qz828 qz834 1.76612e-09
Rq838 qm813 qy837 689.445
Cq839 qy837 vss 1.10383e-12
Rq841 qz834 qz840 6.26003
Lq842 qz834 qz840 1.15756e-09
Rq844 qm813 qy843 255.59
Cq845 qy843 vss 7.23476e-13
Rq847 qz840 qz846 19.8643
Lq848 qz840 qz846 8.925e-10
Rq850 qm813 qy849 80.5465
Cq851 qy849 vss 5.57812e-13
Rq853 qz846 qz852 61.9306
Lq854 qz846 qz852 6.76094e-10
Rq856 qm813 qy855 25.8354
Cq857 qy855 vss 4.22559e-13
Rq858 qz852 qo812 355.946
Lq859 qz852 qo812 9.44176e-10
Rq861 qm813 qy860 4.49507
Cq862 qy860 vss 5.9011e-13
Cv863 vo708 vss 5e-13
Lv864 vo708 b 1e-09
Cp865 po760 vss 5.625e-13
Lp866 po760 n1b 1e-09
Cq867 qo812 vss 5.625e-13
Lq868 qo812 n2b 1e-09
Cm869 vo708 po760 6.25e-14
Cm870 vo708 qo812 6.25e-14
Km871 Lv864 Lp866 0.033
Km872 Lv864 Lq868 0.033
.ends ch_long
