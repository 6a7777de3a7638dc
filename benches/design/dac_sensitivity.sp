DAC source stacks, current and gate sensitivity of each half

* Each device of a stack has its own gate source, so the AC current per volt
* on one gate is the current's sensitivity to that device's threshold.

.param vcm=0.9
vsupply vdd 0 {vdd}

* NFET STACK
* The reference diode sets the line, three sources as in the DAC, and a copy
* with split gates runs at the unit's drain voltage.
iref_n vdd gn 8.24u
xnda0 gn gn nd1 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xnda1 gn gn nd1 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xnda2 gn gn nd1 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xndb0 nd1 gn nd2 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xndb1 nd1 gn nd2 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xndb2 nd1 gn nd2 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xndc0 nd2 gn nd3 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xndc1 nd2 gn nd3 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xndc2 nd2 gn nd3 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xndd0 nd3 gn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xndd1 nd3 gn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xndd2 nd3 gn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=20
ena ngate_a 0 gn 0 1
enb ngate_b 0 gn 0 1
enc ngate_c 0 gn 0 1
edd ngate_d 0 gn 0 1
vna ngate_a_ac ngate_a dc 0 ac 0
vnb ngate_b_ac ngate_b dc 0 ac 0
vnc ngate_c_ac ngate_c dc 0 ac 0
vnd ngate_d_ac ngate_d dc 0 ac 0
vdrain nd 0 0.83
xna nd ngate_a_ac nm1 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xnb nm1 ngate_b_ac nm2 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xnc nm2 ngate_c_ac nm3 0 sky130_fd_pr__nfet_01v8 w=6 l=20
xnd nm3 ngate_d_ac 0 0 sky130_fd_pr__nfet_01v8 w=6 l=20

* PFET STACK
iref_p gp 0 8.19u
xpda0 gp gp pdm vdd sky130_fd_pr__pfet_01v8 w=30 l=20
xpda1 gp gp pdm vdd sky130_fd_pr__pfet_01v8 w=30 l=20
xpda2 gp gp pdm vdd sky130_fd_pr__pfet_01v8 w=30 l=20
xpdb0 pdm gp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20
xpdb1 pdm gp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20
xpdb2 pdm gp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20
epa gpa 0 gp 0 1
epb gpb 0 gp 0 1
vpa gpa_ac gpa dc 0 ac 0
vpb gpb_ac gpb dc 0 ac 0
vpd pd 0 1.05
xpa pd gpa_ac pm vdd sky130_fd_pr__pfet_01v8 w=30 l=20
xpb pm gpb_ac vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20

.control
set noaskquit
op
let n_ua = i(vdrain) * 1e6
let p_ua = -i(vpd) * 1e6
let n_line = v(gn)
let p_line = v(gp)
print n_ua p_ua n_line p_line
foreach half a b c d
  alter vn$half ac = 1
  ac lin 1 1k 1k
  let n_$half = abs(real(i(vdrain)))
  print n_$half
  alter vn$half ac = 0
end
foreach half a b
  alter vp$half ac = 1
  ac lin 1 1k 1k
  let p_$half = abs(real(i(vpd)))
  print p_$half
  alter vp$half ac = 0
end
.endc
.end
