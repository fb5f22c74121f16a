.subckt ct_bank vss node g0 g1 g2 g3 g4 g5
* bit k has 2^k repeated units, gates tied to gk
xbit0_0 vss node g0 ct_unit
xbit1_0 vss node g1 ct_unit
xbit1_1 vss node g1 ct_unit
xbit2_0 vss node g2 ct_unit
xbit2_1 vss node g2 ct_unit
xbit2_2 vss node g2 ct_unit
xbit2_3 vss node g2 ct_unit
xbit3_0 vss node g3 ct_unit
xbit3_1 vss node g3 ct_unit
xbit3_2 vss node g3 ct_unit
xbit3_3 vss node g3 ct_unit
xbit3_4 vss node g3 ct_unit
xbit3_5 vss node g3 ct_unit
xbit3_6 vss node g3 ct_unit
xbit3_7 vss node g3 ct_unit
xbit4_0 vss node g4 ct_unit
xbit4_1 vss node g4 ct_unit
xbit4_2 vss node g4 ct_unit
xbit4_3 vss node g4 ct_unit
xbit4_4 vss node g4 ct_unit
xbit4_5 vss node g4 ct_unit
xbit4_6 vss node g4 ct_unit
xbit4_7 vss node g4 ct_unit
xbit4_8 vss node g4 ct_unit
xbit4_9 vss node g4 ct_unit
xbit4_10 vss node g4 ct_unit
xbit4_11 vss node g4 ct_unit
xbit4_12 vss node g4 ct_unit
xbit4_13 vss node g4 ct_unit
xbit4_14 vss node g4 ct_unit
xbit4_15 vss node g4 ct_unit
xbit5_0 vss node g5 ct_unit
xbit5_1 vss node g5 ct_unit
xbit5_2 vss node g5 ct_unit
xbit5_3 vss node g5 ct_unit
xbit5_4 vss node g5 ct_unit
xbit5_5 vss node g5 ct_unit
xbit5_6 vss node g5 ct_unit
xbit5_7 vss node g5 ct_unit
xbit5_8 vss node g5 ct_unit
xbit5_9 vss node g5 ct_unit
xbit5_10 vss node g5 ct_unit
xbit5_11 vss node g5 ct_unit
xbit5_12 vss node g5 ct_unit
xbit5_13 vss node g5 ct_unit
xbit5_14 vss node g5 ct_unit
xbit5_15 vss node g5 ct_unit
xbit5_16 vss node g5 ct_unit
xbit5_17 vss node g5 ct_unit
xbit5_18 vss node g5 ct_unit
xbit5_19 vss node g5 ct_unit
xbit5_20 vss node g5 ct_unit
xbit5_21 vss node g5 ct_unit
xbit5_22 vss node g5 ct_unit
xbit5_23 vss node g5 ct_unit
xbit5_24 vss node g5 ct_unit
xbit5_25 vss node g5 ct_unit
xbit5_26 vss node g5 ct_unit
xbit5_27 vss node g5 ct_unit
xbit5_28 vss node g5 ct_unit
xbit5_29 vss node g5 ct_unit
xbit5_30 vss node g5 ct_unit
xbit5_31 vss node g5 ct_unit
.ends
