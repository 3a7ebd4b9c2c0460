* a MOS at pre_layout=0 outside any subcircuit (a hand-made case)
X9 d g s b sg13_lv_nmos w=1u l=0.13u pre_layout=0
