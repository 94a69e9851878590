S-AC unit transfer h(a)
.include ../spice/sm_sac.spice
.param avalue=0
vdd VDD 0 {vdd}
ib IB 0 125n
ia A 0 {avalue}
vout OUT 0 {vdd-0.5}
x1 VDD 0 A IB NC OUT sm_sac
.control
set num_threads=1
let n = 0
while n < 11
  alterparam avalue = $&n*1e-7
  reset
  op
  let val = -i(vout)
  let ideal = 8*(n*0.1)*(n*0.1)/2*1e-6
  let vs = @m.x1.xmh.msky130_fd_pr__nfet_01v8_lvt[id] / 8
  echo "point $&n out $&val parabola $&ideal s $&vs"
  let n = n + 1
end
.endc
.end
