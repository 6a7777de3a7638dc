# Device sizes of every cell, read by the netlist writer (tafso netlist) and the layout scripts.
# Each group gives the kit model, the finger width w and length l in um, and the finger count nf.
# A differential group (pair, latch, reset) gives one side.

# COMPARATOR
dict set sizes comparator pair     {model nfet_01v8     w 4.0  l 0.25 nf 8}
dict set sizes comparator tail     {model nfet_01v8     w 3.0  l 0.15 nf 1}
dict set sizes comparator latch_n  {model nfet_01v8     w 2.0  l 0.15 nf 1}
dict set sizes comparator latch_p  {model pfet_01v8_hvt w 4.0  l 0.5  nf 1}
dict set sizes comparator reset    {model pfet_01v8_hvt w 0.5  l 0.15 nf 1}
dict set sizes comparator gate_n   {model nfet_01v8     w 1.26 l 0.15 nf 1}
dict set sizes comparator gate_p   {model pfet_01v8_hvt w 2.52 l 0.15 nf 1}
dict set sizes comparator buffer_n {model nfet_01v8     w 0.84 l 0.15 nf 1}
dict set sizes comparator buffer_p {model pfet_01v8_hvt w 0.84 l 0.15 nf 1}
dict set sizes comparator sr_n     {model nfet_01v8     w 0.84 l 0.15 nf 1}
dict set sizes comparator sr_p     {model pfet_01v8_hvt w 2.52 l 0.15 nf 1}
