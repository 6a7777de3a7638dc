.csparam stage_steps=20
