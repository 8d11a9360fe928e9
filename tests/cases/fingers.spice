* two-finger pair with one finger drawn mirrored, a lone finger, a capacitor and a resistor
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=3p pd=8u as=0 ps=0 w=5u
+ l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
X3 d s cap_cmim l=10u w=10u
C0 d b 1.5f
R0 d s 1e15
.ends pair
