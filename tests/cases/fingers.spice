* three fingers of one device, one of them with source and drain swapped, and a capacitor
.subckt cell d g s b
X0 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X1 s g d b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 d g s b sg13_lv_pmos ad=1p pd=4u as=2p ps=4u w=2u l=0.13u pre_layout=0
X3 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 d s 1.5f
.ends cell
