.subckt nokit_nfet d g s b
M0 d g s b nokit_nmos
.ends nokit_nfet
