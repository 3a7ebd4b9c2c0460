* run at tt, 1.2 V, 27 C
.param cpad=8e-14
.param cload=1.5e-13
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8
.param cpad=1.2e-13
