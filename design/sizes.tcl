# Device sizes of every cell, read by the netlist writer (tafso netlist) and the layout scripts.
# Each group gives the kit model, the finger width w and length l in um, and the finger count nf.
# For a resistor, l is the whole length and nf the number of segments in series.
# A differential group (pair, latch, reset) gives one side.

# COMPARATOR
dict set sizes comparator pair     {model nfet_01v8     w 5.0  l 0.2  nf 2}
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

# BIAS
# Each mirror pair shares its l, so its ratio is set by w alone. The start-up
# sense and the limiters only need rough ratios, and DLS and DLP, which differ
# in l from their lines, are trimmed by RG on the Gm run. The replica's
# level shift, shift sinks, core and it diode are the unit transconductor's own
# groups, so that the replica cannot drift from the unit.
dict set sizes bias core_p      {model pfet_01v8_lvt     w 16   l 2    nf 1}
dict set sizes bias core_n      {model nfet_01v8_lvt     w 16   l 1    nf 1}
dict set sizes bias pnp         {model pnp_05v5_W3p40L3p40 w 3.4 l 3.4 nf 1}
dict set sizes bias ptat_r      {model res_high_po_0p35  w 0.35 l 14.4 nf 1}
dict set sizes bias vbe_p       {model pfet_01v8_lvt     w 32   l 1    nf 1}
dict set sizes bias vbe_n       {model nfet_01v8_lvt     w 24   l 1    nf 1}
dict set sizes bias vbe_r       {model res_high_po_0p35  w 0.35 l 140  nf 4}  ;# four segments of 35 um
dict set sizes bias sum_p       {model pfet_01v8_lvt     w 6.2  l 2    nf 1}
dict set sizes bias sum_n       {model nfet_01v8         w 2    l 1    nf 1}
dict set sizes bias line_n      {model nfet_01v8         w 4    l 1    nf 1}
dict set sizes bias line_p      {model pfet_01v8_lvt     w 8    l 1    nf 1}
dict set sizes bias filter_r    {model res_high_po_0p35  w 0.35 l 60   nf 2}  ;# two segments of 30 um
dict set sizes bias filter_c    {model cap_mim_m3_1      w 6    l 6    nf 1}
dict set sizes bias out_ref     {model pfet_01v8_lvt     w 4    l 1    nf 1}  ;# dac, dac_p and ladder
dict set sizes bias out_ota_n   {model pfet_01v8_lvt     w 4.47 l 1    nf 1}
dict set sizes bias out_gm_b    {model pfet_01v8_lvt     w 0.76 l 1    nf 1}
dict set sizes bias out_ota_p   {model nfet_01v8         w 2.67 l 1    nf 1}
dict set sizes bias start_sense {model pfet_01v8_lvt     w 8    l 0.5  nf 1}
dict set sizes bias start_sink  {model nfet_01v8         w 1.26 l 18   nf 1}  ;# two in series
dict set sizes bias start_pull  {model pfet_01v8_hvt     w 0.42 l 0.15 nf 1}
dict set sizes bias start_push  {model pfet_01v8         w 3    l 0.5  nf 1}
dict set sizes bias pull_p      {model pfet_01v8_hvt     w 0.42 l 0.15 nf 1}
dict set sizes bias pull_n      {model nfet_01v8         w 0.42 l 0.15 nf 1}
dict set sizes bias logic_p     {model pfet_01v8_hvt     w 0.84 l 0.15 nf 1}
dict set sizes bias logic_n     {model nfet_01v8         w 0.42 l 0.15 nf 1}
dict set sizes bias cm_top      {model res_high_po_0p35  w 0.35 l 70   nf 2}
dict set sizes bias cm_bottom   {model res_high_po_0p35  w 0.35 l 91   nf 2}
dict set sizes bias cm_switch   {model nfet_01v8         w 2    l 0.15 nf 1}
dict set sizes bias offset_n    {model nfet_01v8         w 0.53 l 2    nf 1}
dict set sizes bias offset_p    {model pfet_01v8_lvt     w 1.07 l 2    nf 1}
dict set sizes bias compare_n   {model nfet_01v8         w 8    l 2    nf 1}
dict set sizes bias target_n    {model nfet_01v8         w 2.46 l 1    nf 1}
dict set sizes bias loop_c      {model cap_mim_m3_1      w 10   l 10   nf 1}
dict set sizes bias it_p        {model pfet_01v8_lvt     w 2    l 2    nf 1}
dict set sizes bias it_limit    {model pfet_01v8_lvt     w 2    l 1    nf 1}
dict set sizes bias resupply_p  {model pfet_01v8_lvt     w 8    l 2    nf 1}
dict set sizes bias resupply_out {model pfet_01v8_lvt    w 7.4  l 2    nf 1}
dict set sizes bias ready_p     {model pfet_01v8_lvt     w 6    l 1    nf 1}
dict set sizes bias ready_reference {model pfet_01v8_lvt w 5.28 l 1   nf 1}
dict set sizes bias ready_n     {model nfet_01v8         w 6    l 2    nf 1}
dict set sizes bias ready_low   {model nfet_01v8         w 5    l 0.15 nf 1}
dict set sizes bias ready_up    {model pfet_01v8_hvt     w 0.42 l 0.3  nf 1}
dict set sizes bias ready_hold  {model pfet_01v8_hvt     w 0.42 l 4    nf 1}

# DAC
# The kit's models stop at l 20 um, so an n source is four devices in series
# and a p source two, for the 80 and 40 um of channel that the matching needs.
# The devices of a source sit at mirror positions of its array, so that each
# source's centroid is the array's centre.
# The diodes are three sources in parallel and take the bias's 8.5 uA, so a
# unit carries a third of it. DAC2's units are DAC1's n sources, and its two
# p returns give back their mean current, 3.5 units a side.
dict set sizes dac unit_n   {model nfet_01v8     w 6    l 20   nf 1}
dict set sizes dac unit_p   {model pfet_01v8     w 30   l 20   nf 1}
dict set sizes dac diode_n  {model nfet_01v8     w 6    l 20   nf 3}
dict set sizes dac diode_p  {model pfet_01v8     w 30   l 20   nf 3}
dict set sizes dac feed_n   {model nfet_01v8     w 24   l 4    nf 1}
dict set sizes dac feed_copy {model nfet_01v8    w 23.3 l 4    nf 1}  ;# 3 % under feed_n, see DAC note
dict set sizes dac return_p {model pfet_01v8     w 51.2 l 20   nf 1}  ;# 3.5 p sources, less 2.5 % for its single 20 um channel
dict set sizes dac steer_n  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
dict set sizes dac steer_p  {model pfet_01v8_lvt w 0.84 l 0.35 nf 1}
dict set sizes dac park_n   {model nfet_01v8_lvt w 8    l 0.15 nf 1}
dict set sizes dac park_p   {model pfet_01v8_lvt w 2    l 2    nf 1}
dict set sizes dac hold_n   {model pfet_01v8_lvt w 0.42 l 1    nf 1}  ;# passes gn, near 1.05 V at 1.62 V
dict set sizes dac hold_p   {model nfet_01v8     w 0.42 l 1    nf 1}
dict set sizes dac park_diode_n {model pfet_01v8_lvt w 4  l 0.35 nf 1}  ;# carries the n diode's current
dict set sizes dac park_diode_p {model nfet_01v8   w 2    l 0.35 nf 1}
dict set sizes dac dump_n   {model nfet_01v8     w 1    l 0.15 nf 1}
dict set sizes dac dump_p   {model pfet_01v8     w 1    l 0.35 nf 1}
dict set sizes dac logic_n  {model nfet_01v8     w 0.42 l 0.15 nf 1}
dict set sizes dac logic_p  {model pfet_01v8_hvt w 0.84 l 0.15 nf 1}
