* Vref DAC
.subckt vref_dac code_e0 code_e1 code_e2 code_e3 code_e4 code_e5
+ code_o0 code_o1 code_o2 code_o3 code_o4 code_o5 vref_e vref_o vmid vddq vss

* ---- ladder unit: two 5.73 x 2 um res_high_po in parallel, ~92 ohm at tt.
* Equal units carry equal heads, so the tap ratios hold at every corner.
.subckt vref_dac_unit a b vss
XR a b vss sky130_fd_pr__res_high_po w=5.73 l=2 m=2 $ ~92 ohm a unit, 142 units ~13.1 kohm: ~137 uA at tt; tap resistance <= 3.3 kohm, a quarter of the tree's
.ends vref_dac_unit

* ---- switches: one MOS for a tap range one type passes well, a
* transmission gate where neither does. Codes 0 to 7 (up to 0.94 V) pass on
* an nfet, codes 12 to 63 (from 1.0 V) on a pfet, codes 8 to 11 on both.
.subckt vref_dac_n a y g vss
XN a g y vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.4 kohm at 0.89 V (ss, code 7); four in series on the low codes
.ends vref_dac_n
.subckt vref_dac_p a y gb vddq
XP a gb y vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.4 kohm at 1.05 V (ff, code 12), 0.3 kohm near 1.5 V
.ends vref_dac_p
.subckt vref_dac_t a y g gb vddq vss
XN a g y vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nfet half: at most 1.4 kohm with the pfet over 0.85 to 1.25 V at every corner
XP a gb y vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pfet half: 2x the nfet for its mobility
.ends vref_dac_t

* ---- 2:1 selects (i0 when s low, i1 when s high), by the switch on each input
.subckt vref_dac_mnn i0 i1 y s sb vddq vss
X0 i0 y sb vss vref_dac_n
X1 i1 y s vss vref_dac_n
.ends vref_dac_mnn
.subckt vref_dac_mpp i0 i1 y s sb vddq vss
X0 i0 y s vddq vref_dac_p
X1 i1 y sb vddq vref_dac_p
.ends vref_dac_mpp
.subckt vref_dac_mtt i0 i1 y s sb vddq vss
X0 i0 y sb s vddq vss vref_dac_t
X1 i1 y s sb vddq vss vref_dac_t
.ends vref_dac_mtt
.subckt vref_dac_mtp i0 i1 y s sb vddq vss
X0 i0 y sb s vddq vss vref_dac_t
X1 i1 y sb vddq vref_dac_p
.ends vref_dac_mtp
.subckt vref_dac_mnt i0 i1 y s sb vddq vss
X0 i0 y sb vss vref_dac_n
X1 i1 y s sb vddq vss vref_dac_t
.ends vref_dac_mnt

* ---- 64:1 tree on taps t0..t63, LSB at the leaves, with its output cap.
* The code bits drive the true gates directly; one inverter a bit makes the
* complement (two a bit would cost 24 MOS over the 300 of the block).
.subckt vref_dac_tree
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ c0 c1 c2 c3 c4 c5 y vddq vss
* make the complements
XIB0 cb0 c0 vddq vss vref_dac_inv
XIB1 cb1 c1 vddq vss vref_dac_inv
XIB2 cb2 c2 vddq vss vref_dac_inv
XIB3 cb3 c3 vddq vss vref_dac_inv
XIB4 cb4 c4 vddq vss vref_dac_inv
XIB5 cb5 c5 vddq vss vref_dac_inv
* select leaves, bit 0
XM0_0 t0 t1 l1_0 c0 cb0 vddq vss vref_dac_mnn
XM0_1 t2 t3 l1_1 c0 cb0 vddq vss vref_dac_mnn
XM0_2 t4 t5 l1_2 c0 cb0 vddq vss vref_dac_mnn
XM0_3 t6 t7 l1_3 c0 cb0 vddq vss vref_dac_mnn
XM0_4 t8 t9 l1_4 c0 cb0 vddq vss vref_dac_mtt
XM0_5 t10 t11 l1_5 c0 cb0 vddq vss vref_dac_mtt
XM0_6 t12 t13 l1_6 c0 cb0 vddq vss vref_dac_mpp
XM0_7 t14 t15 l1_7 c0 cb0 vddq vss vref_dac_mpp
XM0_8 t16 t17 l1_8 c0 cb0 vddq vss vref_dac_mpp
XM0_9 t18 t19 l1_9 c0 cb0 vddq vss vref_dac_mpp
XM0_10 t20 t21 l1_10 c0 cb0 vddq vss vref_dac_mpp
XM0_11 t22 t23 l1_11 c0 cb0 vddq vss vref_dac_mpp
XM0_12 t24 t25 l1_12 c0 cb0 vddq vss vref_dac_mpp
XM0_13 t26 t27 l1_13 c0 cb0 vddq vss vref_dac_mpp
XM0_14 t28 t29 l1_14 c0 cb0 vddq vss vref_dac_mpp
XM0_15 t30 t31 l1_15 c0 cb0 vddq vss vref_dac_mpp
XM0_16 t32 t33 l1_16 c0 cb0 vddq vss vref_dac_mpp
XM0_17 t34 t35 l1_17 c0 cb0 vddq vss vref_dac_mpp
XM0_18 t36 t37 l1_18 c0 cb0 vddq vss vref_dac_mpp
XM0_19 t38 t39 l1_19 c0 cb0 vddq vss vref_dac_mpp
XM0_20 t40 t41 l1_20 c0 cb0 vddq vss vref_dac_mpp
XM0_21 t42 t43 l1_21 c0 cb0 vddq vss vref_dac_mpp
XM0_22 t44 t45 l1_22 c0 cb0 vddq vss vref_dac_mpp
XM0_23 t46 t47 l1_23 c0 cb0 vddq vss vref_dac_mpp
XM0_24 t48 t49 l1_24 c0 cb0 vddq vss vref_dac_mpp
XM0_25 t50 t51 l1_25 c0 cb0 vddq vss vref_dac_mpp
XM0_26 t52 t53 l1_26 c0 cb0 vddq vss vref_dac_mpp
XM0_27 t54 t55 l1_27 c0 cb0 vddq vss vref_dac_mpp
XM0_28 t56 t57 l1_28 c0 cb0 vddq vss vref_dac_mpp
XM0_29 t58 t59 l1_29 c0 cb0 vddq vss vref_dac_mpp
XM0_30 t60 t61 l1_30 c0 cb0 vddq vss vref_dac_mpp
XM0_31 t62 t63 l1_31 c0 cb0 vddq vss vref_dac_mpp
* select bit 1
XM1_0 l1_0 l1_1 l2_0 c1 cb1 vddq vss vref_dac_mnn
XM1_1 l1_2 l1_3 l2_1 c1 cb1 vddq vss vref_dac_mnn
XM1_2 l1_4 l1_5 l2_2 c1 cb1 vddq vss vref_dac_mtt
XM1_3 l1_6 l1_7 l2_3 c1 cb1 vddq vss vref_dac_mpp
XM1_4 l1_8 l1_9 l2_4 c1 cb1 vddq vss vref_dac_mpp
XM1_5 l1_10 l1_11 l2_5 c1 cb1 vddq vss vref_dac_mpp
XM1_6 l1_12 l1_13 l2_6 c1 cb1 vddq vss vref_dac_mpp
XM1_7 l1_14 l1_15 l2_7 c1 cb1 vddq vss vref_dac_mpp
XM1_8 l1_16 l1_17 l2_8 c1 cb1 vddq vss vref_dac_mpp
XM1_9 l1_18 l1_19 l2_9 c1 cb1 vddq vss vref_dac_mpp
XM1_10 l1_20 l1_21 l2_10 c1 cb1 vddq vss vref_dac_mpp
XM1_11 l1_22 l1_23 l2_11 c1 cb1 vddq vss vref_dac_mpp
XM1_12 l1_24 l1_25 l2_12 c1 cb1 vddq vss vref_dac_mpp
XM1_13 l1_26 l1_27 l2_13 c1 cb1 vddq vss vref_dac_mpp
XM1_14 l1_28 l1_29 l2_14 c1 cb1 vddq vss vref_dac_mpp
XM1_15 l1_30 l1_31 l2_15 c1 cb1 vddq vss vref_dac_mpp
* select bit 2
XM2_0 l2_0 l2_1 l3_0 c2 cb2 vddq vss vref_dac_mnn
XM2_1 l2_2 l2_3 l3_1 c2 cb2 vddq vss vref_dac_mtp
XM2_2 l2_4 l2_5 l3_2 c2 cb2 vddq vss vref_dac_mpp
XM2_3 l2_6 l2_7 l3_3 c2 cb2 vddq vss vref_dac_mpp
XM2_4 l2_8 l2_9 l3_4 c2 cb2 vddq vss vref_dac_mpp
XM2_5 l2_10 l2_11 l3_5 c2 cb2 vddq vss vref_dac_mpp
XM2_6 l2_12 l2_13 l3_6 c2 cb2 vddq vss vref_dac_mpp
XM2_7 l2_14 l2_15 l3_7 c2 cb2 vddq vss vref_dac_mpp
* select bit 3
XM3_0 l3_0 l3_1 l4_0 c3 cb3 vddq vss vref_dac_mnt
XM3_1 l3_2 l3_3 l4_1 c3 cb3 vddq vss vref_dac_mpp
XM3_2 l3_4 l3_5 l4_2 c3 cb3 vddq vss vref_dac_mpp
XM3_3 l3_6 l3_7 l4_3 c3 cb3 vddq vss vref_dac_mpp
* select bit 4
XM4_0 l4_0 l4_1 l5_0 c4 cb4 vddq vss vref_dac_mtp
XM4_1 l4_2 l4_3 l5_1 c4 cb4 vddq vss vref_dac_mpp
* select root, bit 5
XM5_0 l5_0 l5_1 y c5 cb5 vddq vss vref_dac_mtp
* hold the output
XC y vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ ~1.3 pF: holds the slicer's kick to a few mV; Rout <= 12 kohm x 1.3 pF = 16 ns, 4.8 tau < 100 ns
.ends vref_dac_tree

* ---- code inverter (vddq/vss), drives one tree level's complement gates
.subckt vref_dac_inv y a vddq vss
XP y a vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the leaf line holds ~32 gates of the tree (~0.7 pF): ~1 ns, small against the 100 ns settling
XN y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP, 2:1 p:n
.ends vref_dac_inv

* ---- the ladder: r0 = vss ... r142 = vddq
XU0 r1 vss vss vref_dac_unit
XU1 r2 r1 vss vref_dac_unit
XU2 r3 r2 vss vref_dac_unit
XU3 r4 r3 vss vref_dac_unit
XU4 r5 r4 vss vref_dac_unit
XU5 r6 r5 vss vref_dac_unit
XU6 r7 r6 vss vref_dac_unit
XU7 r8 r7 vss vref_dac_unit
XU8 r9 r8 vss vref_dac_unit
XU9 r10 r9 vss vref_dac_unit
XU10 r11 r10 vss vref_dac_unit
XU11 r12 r11 vss vref_dac_unit
XU12 r13 r12 vss vref_dac_unit
XU13 r14 r13 vss vref_dac_unit
XU14 r15 r14 vss vref_dac_unit
XU15 r16 r15 vss vref_dac_unit
XU16 r17 r16 vss vref_dac_unit
XU17 r18 r17 vss vref_dac_unit
XU18 r19 r18 vss vref_dac_unit
XU19 r20 r19 vss vref_dac_unit
XU20 r21 r20 vss vref_dac_unit
XU21 r22 r21 vss vref_dac_unit
XU22 r23 r22 vss vref_dac_unit
XU23 r24 r23 vss vref_dac_unit
XU24 r25 r24 vss vref_dac_unit
XU25 r26 r25 vss vref_dac_unit
XU26 r27 r26 vss vref_dac_unit
XU27 r28 r27 vss vref_dac_unit
XU28 r29 r28 vss vref_dac_unit
XU29 r30 r29 vss vref_dac_unit
XU30 r31 r30 vss vref_dac_unit
XU31 r32 r31 vss vref_dac_unit
XU32 r33 r32 vss vref_dac_unit
XU33 r34 r33 vss vref_dac_unit
XU34 r35 r34 vss vref_dac_unit
XU35 r36 r35 vss vref_dac_unit
XU36 r37 r36 vss vref_dac_unit
XU37 r38 r37 vss vref_dac_unit
XU38 r39 r38 vss vref_dac_unit
XU39 r40 r39 vss vref_dac_unit
XU40 r41 r40 vss vref_dac_unit
XU41 r42 r41 vss vref_dac_unit
XU42 r43 r42 vss vref_dac_unit
XU43 r44 r43 vss vref_dac_unit
XU44 r45 r44 vss vref_dac_unit
XU45 r46 r45 vss vref_dac_unit
XU46 r47 r46 vss vref_dac_unit
XU47 r48 r47 vss vref_dac_unit
XU48 r49 r48 vss vref_dac_unit
XU49 r50 r49 vss vref_dac_unit
XU50 r51 r50 vss vref_dac_unit
XU51 r52 r51 vss vref_dac_unit
XU52 r53 r52 vss vref_dac_unit
XU53 r54 r53 vss vref_dac_unit
XU54 r55 r54 vss vref_dac_unit
XU55 r56 r55 vss vref_dac_unit
XU56 r57 r56 vss vref_dac_unit
XU57 r58 r57 vss vref_dac_unit
XU58 r59 r58 vss vref_dac_unit
XU59 r60 r59 vss vref_dac_unit
XU60 r61 r60 vss vref_dac_unit
XU61 r62 r61 vss vref_dac_unit
XU62 r63 r62 vss vref_dac_unit
XU63 r64 r63 vss vref_dac_unit
XU64 r65 r64 vss vref_dac_unit
XU65 r66 r65 vss vref_dac_unit
XU66 r67 r66 vss vref_dac_unit
XU67 r68 r67 vss vref_dac_unit
XU68 r69 r68 vss vref_dac_unit
XU69 r70 r69 vss vref_dac_unit
XU70 r71 r70 vss vref_dac_unit
XU71 r72 r71 vss vref_dac_unit
XU72 r73 r72 vss vref_dac_unit
XU73 r74 r73 vss vref_dac_unit
XU74 r75 r74 vss vref_dac_unit
XU75 r76 r75 vss vref_dac_unit
XU76 r77 r76 vss vref_dac_unit
XU77 r78 r77 vss vref_dac_unit
XU78 r79 r78 vss vref_dac_unit
XU79 r80 r79 vss vref_dac_unit
XU80 r81 r80 vss vref_dac_unit
XU81 r82 r81 vss vref_dac_unit
XU82 r83 r82 vss vref_dac_unit
XU83 r84 r83 vss vref_dac_unit
XU84 r85 r84 vss vref_dac_unit
XU85 r86 r85 vss vref_dac_unit
XU86 r87 r86 vss vref_dac_unit
XU87 r88 r87 vss vref_dac_unit
XU88 r89 r88 vss vref_dac_unit
XU89 r90 r89 vss vref_dac_unit
XU90 r91 r90 vss vref_dac_unit
XU91 r92 r91 vss vref_dac_unit
XU92 r93 r92 vss vref_dac_unit
XU93 r94 r93 vss vref_dac_unit
XU94 r95 r94 vss vref_dac_unit
XU95 r96 r95 vss vref_dac_unit
XU96 r97 r96 vss vref_dac_unit
XU97 r98 r97 vss vref_dac_unit
XU98 r99 r98 vss vref_dac_unit
XU99 r100 r99 vss vref_dac_unit
XU100 r101 r100 vss vref_dac_unit
XU101 r102 r101 vss vref_dac_unit
XU102 r103 r102 vss vref_dac_unit
XU103 r104 r103 vss vref_dac_unit
XU104 r105 r104 vss vref_dac_unit
XU105 r106 r105 vss vref_dac_unit
XU106 r107 r106 vss vref_dac_unit
XU107 r108 r107 vss vref_dac_unit
XU108 r109 r108 vss vref_dac_unit
XU109 r110 r109 vss vref_dac_unit
XU110 r111 r110 vss vref_dac_unit
XU111 r112 r111 vss vref_dac_unit
XU112 r113 r112 vss vref_dac_unit
XU113 r114 r113 vss vref_dac_unit
XU114 r115 r114 vss vref_dac_unit
XU115 r116 r115 vss vref_dac_unit
XU116 r117 r116 vss vref_dac_unit
XU117 r118 r117 vss vref_dac_unit
XU118 r119 r118 vss vref_dac_unit
XU119 r120 r119 vss vref_dac_unit
XU120 r121 r120 vss vref_dac_unit
XU121 r122 r121 vss vref_dac_unit
XU122 r123 r122 vss vref_dac_unit
XU123 r124 r123 vss vref_dac_unit
XU124 r125 r124 vss vref_dac_unit
XU125 r126 r125 vss vref_dac_unit
XU126 r127 r126 vss vref_dac_unit
XU127 r128 r127 vss vref_dac_unit
XU128 r129 r128 vss vref_dac_unit
XU129 r130 r129 vss vref_dac_unit
XU130 r131 r130 vss vref_dac_unit
XU131 r132 r131 vss vref_dac_unit
XU132 r133 r132 vss vref_dac_unit
XU133 r134 r133 vss vref_dac_unit
XU134 r135 r134 vss vref_dac_unit
XU135 r136 r135 vss vref_dac_unit
XU136 r137 r136 vss vref_dac_unit
XU137 r138 r137 vss vref_dac_unit
XU138 r139 r138 vss vref_dac_unit
XU139 r140 r139 vss vref_dac_unit
XU140 r141 r140 vss vref_dac_unit
XU141 vddq r141 vss vref_dac_unit

* ---- the two trees on taps r67 .. r130
XTE r67 r68 r69 r70 r71 r72 r73 r74 r75 r76 r77 r78 r79 r80 r81 r82 r83 r84 r85 r86 r87 r88 r89 r90 r91 r92 r93 r94 r95 r96 r97 r98 r99 r100 r101 r102 r103 r104 r105 r106 r107 r108 r109 r110 r111 r112 r113 r114 r115 r116 r117 r118 r119 r120 r121 r122 r123 r124 r125 r126 r127 r128 r129 r130
+ code_e0 code_e1 code_e2 code_e3 code_e4 code_e5 vref_e vddq vss vref_dac_tree
XTO r67 r68 r69 r70 r71 r72 r73 r74 r75 r76 r77 r78 r79 r80 r81 r82 r83 r84 r85 r86 r87 r88 r89 r90 r91 r92 r93 r94 r95 r96 r97 r98 r99 r100 r101 r102 r103 r104 r105 r106 r107 r108 r109 r110 r111 r112 r113 r114 r115 r116 r117 r118 r119 r120 r121 r122 r123 r124 r125 r126 r127 r128 r129 r130
+ code_o0 code_o1 code_o2 code_o3 code_o4 code_o5 vref_o vddq vss vref_dac_tree

* ---- vmid = VDDQ/2: two equal resistors, same body and heads
XRM1 vddq vmid vss sky130_fd_pr__res_high_po w=1 l=120 $ ~39 kohm each: ~23 uA, keeps the block under 0.2 mA at ff; Thevenin ~19.5 kohm
XRM2 vmid vss vss sky130_fd_pr__res_high_po w=1 l=120 $ matched to XRM1: same body, same head
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ~1.8 pF: holds vmid against the ZQ comparator's kick (cancelled in the slicer) at 100 MHz
.ends vref_dac
