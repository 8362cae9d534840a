* int1, extracted by Magic (hand-written case with known totals)
.subckt int1 VDD VSS INP INN VREFP VREFN VCM OUTP OUTN D DB P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB VBN VCASN VCASP
X0 vgp OUTN cap_cmim l=25.77u w=25.77u
X1 xamp_gnp vgp xamp_tp xamp_tp sg13_lv_pmos ad=1.4725p pd=8.13u as=2.635p ps=16.18u w=7.75u l=2u
Cw0 vgn VSS 75e-15
Cw1 vgn xamp_tp 20f
Cw2 vgn xamp_tn 5e-15
Cw3 vgp VSS 8.3e-14
Cw4 xamp_tp vgp 2.2e-14
Cw5 vgp xamp_tn 5e-15
Cw6 xamp_gpp VDD 100e-15
Cw7 xamp_gpn VDD 104e-15
Cw8 xamp_gnp VSS 30e-15
Cw9 VSS xamp_gnp 20e-15
Cw10 xamp_gnn VSS 60e-15
Cw11 xsc_rp VSS 40e-15
Cw12 xsc_rn VSS 38.5e-15
Cw13 xsc_lp VSS 28.5e-15
Cw14 xsc_ln VSS 33e-15
Cw15 xsc_lp xsc_rn 1.5e-15
Cw16 xsc_rp xsc_ln 0.2e-15
Cw17 OUTP VSS 200e-15
Cw18 OUTN VSS 200e-15
Cw19 P1 INN 0.6e-15
Cw20 P1 INP 0.3e-15
Cw21 INP VSS 10e-15
Cw22 INN VSS 10e-15
Cw23 D VSS 1e-15
Cw24 DB VSS 1e-15
Cw25 xsc_nandp VSS 1e-15
Cw26 xsc_nandn VSS 1e-15
Cw27 xsc_dacp VSS 1e-15
Cw28 xsc_dacn VSS 1e-15
Cw29 xsc_x1 VSS 1e-15
Cw30 xsc_x2 VSS 1e-15
Cw31 xamp_cpp VDD 3e-15
Cw32 xamp_cpn VDD 3e-15
Cw33 xamp_xpp VDD 2e-15
Cw34 xamp_xpn VDD 2e-15
Cw35 xamp_ypp VDD 2e-15
Cw36 xamp_ypn VDD 2.5e-15
Cw37 xamp_cnp VSS 3e-15
Cw38 xamp_cnn VSS 3e-15
Cw39 xamp_xnp VSS 2e-15
Cw40 xamp_xnn VSS 2e-15
Cw41 xamp_ynp VSS 2e-15
Cw42 xamp_ynn VSS 2e-15
.ends int1
