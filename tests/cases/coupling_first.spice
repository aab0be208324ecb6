* worst pair first in the file, written B before A
.subckt vco_core tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6
Cw0 tapb6 tapa4 9e-18
Cw1 tapa4 tapb5 3e-18
Cw2 tapa3 tapb6 4e-18
Cw3 tapa0 tapb0 2e-18
.ends
