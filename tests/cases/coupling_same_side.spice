* large couplings within each ring, a small one across
.subckt vco_core tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6
Cw0 tapa0 tapa1 1e-15
Cw1 tapb3 tapb4 2e-15
Cw2 tapa6 tapa0 0.9f
Cw3 tapb2 tapb1 0.7f
Cw4 tapa3 tapb3 1e-18
.ends
