* extracted core in the form Magic writes, with the worst pair in three units
.subckt vco_core vdda vssa vinp vinn vbp vbpc pd en tapa0 tapa1 tapa2 tapa3 tapa4
+ tapa5 tapa6 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6
X0 tapa1 tapa0 net1 vdda sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35
Cw0 tapa2 tapb5 0.0042f
Cw1 tapb5 tapa2 4.2e-18
Cw2 tapa2 tapb5 4.2a
Cw3 tapa0 tapb0 1e-17
Cw4 tapa6 tapb1 0.01fF
Cw5 tapa2 vssa 2.5f
Cw6 tapa2 tapa3 0.8f
Cw7 tapb5 vssa
+ 3.1e-15
Cw8 en vssa 5.5e-15
.ends
