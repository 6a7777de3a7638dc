* Section called from sky130.lib.spice
.lib devices
.include models/fet.spice
.endl devices
