* Stress test cells

* One switch with its gate node
.subckt PAIR in out vdd vss
XMN out gate in vss sg13_lv_nmos w=1u l=0.13u   ; comment with xfake a b c sg13_lv_nmos
xmp out gate in
* comment between continuation lines
+ vdd sg13_lv_pmos w = 2u l=0.13u $ inline comment
xwire gate vss cparasitic c=2f
.ends PAIR

* Both sides
.subckt core in_p in_n out_p out_n vdd vss params: size=1
xp in_p out_p vdd vss pair
xn in_n out_n vdd vss pair
.ends
