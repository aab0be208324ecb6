* a capacitor whose value was cut off
.subckt vco_core tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6
Cw0 tapa0 tapb0 2e-18
Cw1 tapa1 tapb1 2.e-1x8
.ends
