.options klu bypass=1 reltol=1e-4
.csparam stage_steps=20
