# The sizes of design/sizes.tcl with the comparator pair on a model that the kit
# lacks (nokit_nfet), for the model check of the netlist writer.

# COMPARATOR
dict set sizes comparator pair     {model nokit_nfet    w 5.0  l 0.2  nf 2}
dict set sizes comparator tail     {model nfet_01v8     w 3.0  l 0.15 nf 1}
dict set sizes comparator latch_n  {model nfet_01v8     w 2.0  l 0.15 nf 1}
dict set sizes comparator latch_p  {model pfet_01v8_hvt w 2.0  l 0.15 nf 1}
dict set sizes comparator reset    {model pfet_01v8_hvt w 0.5  l 0.15 nf 1}
dict set sizes comparator buffer_n {model nfet_01v8     w 0.84 l 0.15 nf 1}
dict set sizes comparator buffer_p {model pfet_01v8_hvt w 0.84 l 0.15 nf 1}
dict set sizes comparator sr_n     {model nfet_01v8     w 0.84 l 0.15 nf 1}
dict set sizes comparator sr_p     {model pfet_01v8_hvt w 2.52 l 0.15 nf 1}

# OTA
# Bias mirrors on ibn share l 0.5 and those on ibp l 1, so that each ratio is set by w alone.
# BM and the tail fingers are in the same width bin of the models, and BK gives BM the
# drain voltage of the tail, so that the p sources track the tail current.
dict set sizes ota bias_n       {model nfet_01v8     w 2.5   l 0.5  nf 1}
dict set sizes ota bias_p       {model pfet_01v8     w 12    l 1    nf 1}
dict set sizes ota bias_m       {model nfet_01v8     w 7.5   l 0.5  nf 1}
dict set sizes ota bias_k       {model nfet_01v8_lvt w 5.2   l 0.18 nf 1}
dict set sizes ota bias_l       {model pfet_01v8_lvt w 24    l 1    nf 1}
dict set sizes ota tail         {model nfet_01v8     w 25    l 0.5  nf 8}
dict set sizes ota pair         {model nfet_01v8_lvt w 19    l 0.18 nf 8}
dict set sizes ota casc_n       {model nfet_01v8_lvt w 30    l 0.18 nf 4}
dict set sizes ota casc_p       {model pfet_01v8_lvt w 60    l 0.5  nf 6}
dict set sizes ota source_p     {model pfet_01v8_lvt w 48    l 1    nf 6}
dict set sizes ota source_cm    {model pfet_01v8_lvt w 18    l 0.5  nf 2}
dict set sizes ota cm_sense     {model nfet_01v8_lvt w 8     l 0.5  nf 1}
dict set sizes ota cm_tail      {model nfet_01v8     w 5     l 0.5  nf 1}
dict set sizes ota cm_load      {model pfet_01v8_lvt w 9     l 0.5  nf 1}
dict set sizes ota boost_n      {model nfet_01v8_lvt w 16    l 0.5  nf 1}
dict set sizes ota boost_n_load {model pfet_01v8     w 24    l 1    nf 1}
dict set sizes ota boost_p      {model nfet_01v8     w 1.5   l 0.18 nf 1}
dict set sizes ota boost_p_tail {model nfet_01v8     w 15    l 0.5  nf 1}
dict set sizes ota boost_p_load {model pfet_01v8     w 24    l 1    nf 1}
dict set sizes ota ref_top      {model res_high_po_0p35 w 0.35 l 40  nf 1}
dict set sizes ota ref_middle   {model res_high_po_0p35 w 0.35 l 49  nf 1}
dict set sizes ota ref_bottom   {model res_high_po_0p35 w 0.35 l 117 nf 1}
dict set sizes ota comp         {model cap_mim_m3_1  w 16    l 16   nf 1}

# UNIT TRANSCONDUCTOR
# The bias mirrors on ib and it share l 2 and the width bin above 7 um, and the
# p mirrors share l 4, so that each ratio is set by w alone.
dict set sizes gm_unit bias_n      {model nfet_01v8        w 8     l 2   nf 1}
dict set sizes gm_unit shift_sink  {model nfet_01v8        w 16    l 2   nf 1}
dict set sizes gm_unit shift       {model res_high_po_0p35 w 0.35  l 80  nf 4}  ;# four segments of 20 um
dict set sizes gm_unit bypass      {model cap_mim_m3_1     w 20    l 20  nf 1}
dict set sizes gm_unit core        {model pfet_01v8_lvt    w 2.7   l 2   nf 1}
dict set sizes gm_unit replica     {model pfet_01v8_lvt    w 0.675 l 2   nf 1}
dict set sizes gm_unit sink_ref    {model nfet_01v8        w 4.5   l 1   nf 1}
dict set sizes gm_unit sink        {model nfet_01v8        w 4.5   l 1   nf 2}
dict set sizes gm_unit casc_n      {model nfet_01v8        w 4     l 0.5 nf 1}
dict set sizes gm_unit p_ref       {model pfet_01v8        w 2     l 4   nf 1}
dict set sizes gm_unit p_load      {model pfet_01v8        w 17.5  l 4   nf 1}
dict set sizes gm_unit p_fix       {model pfet_01v8        w 8.75  l 4   nf 1}
dict set sizes gm_unit casc_p      {model pfet_01v8_lvt    w 16    l 0.5 nf 1}
dict set sizes gm_unit casc_bias_p {model pfet_01v8_lvt    w 1     l 4   nf 1}
dict set sizes gm_unit casc_bias_n {model nfet_01v8        w 0.42  l 16  nf 1}
