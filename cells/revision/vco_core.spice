* ----------------------------------------------------------------------------
* vco_core.spice -- two transconductors and two matched rings (core revision candidate)
* ----------------------------------------------------------------------------

.include gm.spice
.include ring.spice

.subckt vco_core vdda vssa vinp vinn vbp vbpc pd en
+ tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6

* side A, driven from vinp
Xgma   vdda vssa vinp vbp vbpc pd vctl_na vctl_pa gm
Xringa vdda vssa vctl_na vctl_pa en tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 ring

* side B, driven from vinn
Xgmb   vdda vssa vinn vbp vbpc pd vctl_nb vctl_pb gm
Xringb vdda vssa vctl_nb vctl_pb en tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 ring

.ends vco_core
