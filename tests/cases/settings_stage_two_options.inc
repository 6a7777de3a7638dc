.options klu
.options bypass=1
.csparam stage_steps=20
