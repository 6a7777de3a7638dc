# A sizes file whose comparator pair is on a model that the kit lacks, for the
# model check of the netlist writer. The ota group is on a kit model.

dict set sizes comparator pair {model nokit_nfet    w 5.0 l 0.2 nf 2}
dict set sizes comparator tail {model nfet_01v8     w 3.0 l 0.15 nf 1}
dict set sizes ota comp        {model cap_mim_m3_1  w 16  l 16  nf 1}
