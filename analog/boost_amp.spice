* Rowtick gain-boost amplifier: folded cascode, nmos input pair
.subckt boost_amp inp inn out vbn iref vdda vss

* tail, 10 uA
xtail ntl vbn vss vss sg13_hv_nmos w=20u l=2u
xtail_c tail iref ntl vss sg13_hv_nmos w=20u l=1u

* input pair near vdda - 0.3 V
xin_p f1 inp tail vss sg13_hv_nmos w=20u l=1u                ; weak inversion, most gm per uA
xin_n f2 inn tail vss sg13_hv_nmos w=20u l=1u

* pmos bias: 10 uA reference
xbp_n nbp vbn vss vss sg13_hv_nmos w=20u l=2u
xbp_nc vbp iref nbp vss sg13_hv_nmos w=20u l=1u
xbp vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u
xbc_n nbc vbn vss vss sg13_hv_nmos w=20u l=2u
xbc_nc vcp iref nbc vss sg13_hv_nmos w=20u l=1u
xbc vcp vcp vdda vdda sg13_hv_pmos w=1.5u l=2u               ; keeps f1, f2 about 0.35 V below vdda

* folded branches, 15 uA sources
xps1 f1 vbp vdda vdda sg13_hv_pmos w=15u l=2u
xps2 f2 vbp vdda vdda sg13_hv_pmos w=15u l=2u
xpc1 n1 vcp f1 vdda sg13_hv_pmos w=10u l=0.5u
xpc2 out vcp f2 vdda sg13_hv_pmos w=10u l=0.5u

* nmos load, low-voltage cascode mirror
xnl1 m1 n1 vss vss sg13_hv_nmos w=4u l=2u
xnl2 m2 n1 vss vss sg13_hv_nmos w=4u l=2u
xnc1 n1 iref m1 vss sg13_hv_nmos w=4u l=1u
xnc2 out iref m2 vss sg13_hv_nmos w=4u l=1u

* compensation: puts the unity-gain frequency near 30 MHz, below the ns and folding poles
xcc out vdda cap_cmim w=14u l=14u
.ends boost_amp
