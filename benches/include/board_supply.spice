* input supply from an ideal source at the board's edge to the die's vin and vss; node 0 is the
* board ground, and every current of the die returns through the vss package leg
.subckt board_supply source vin vss_die

* board trace and the board's decoupling capacitor
rtrace source trace 50m
ltrace trace board 10n
cboard board board_esr 1u
rboard_esr board_esr board_esl 10m
lboard_esl board_esl 0 1n

* package, vin and vss legs
rpackage board vin_package 0.1
lpackage vin_package vin 2n
rpackage_vss vss_die vss_package 0.1
lpackage_vss vss_package 0 2n
.ends board_supply
