.options sparse bypass=1 trtol=7
.csparam stage_steps=2.5
