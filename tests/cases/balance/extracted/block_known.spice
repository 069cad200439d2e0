* block_known: x and out with wire resistors, couplings to both inputs, tail, nb and the supplies
.subckt block_known inp inn out vdd vss nb
Rw0 x x__a_1_2t0 10.5
Rw1 x__a_1_2t0 x__a_1_2n1 20
Rw2 out out__label0xt1 15
Rw3 tail tail__a_5_6t0 8
Rw4 inp inp__label3xn0 9
Rw5 inn inn__label4xt0 9
Cw0 inp__label3xn0 x__a_1_2t0 2e-15
Cw1 x__a_1_2n1 inp 0.5f
Cw2 inn__label4xt0 out__label0xt1 6e-16
Cw3 out inn 2.4e-16
Cw4 inn x__a_1_2t0 0.3f
Cw5 inp out 0.7f
Cw6 x__a_1_2t0 out__label0xt1 1.1f
Cw7 x vdd 4f
Cw8 tail__a_5_6t0 x__a_1_2n1 3f
Cw9 out vss 5f
Cw10 x__a_1_2t0 x 0.2f
Cw11 inp__label3xt1 inn 0.9f
C0 x inp__label3xt1 0.25f
C1 nb out__label0xt1
+ 1e-15
.ends block_known
