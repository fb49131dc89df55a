gm/id and current density of the comparator and bias devices at ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option scale=1u

* preamp pair, 1 um slice of 16x0.5, drain 0.8 v, body 0.15 v below the source
vgn gn 0 0.6
vdn dn 0 0.8
vbn bn 0 -0.15
xmn dn gn 0 bn sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and bias mirror, 1 um slice at l=1, drain 0.2 v
vdt dt 0 0.2
xmt dt gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamp diode load, 1 um slice at l=1.5
vsp sp 0 0
vgp gp 0 -0.6
xmp gp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed, 1 um slice at l=2, drain 0.8 v below the source
vdb db 0 -0.8
xmb db gp sp sp sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
foreach t -20 85
  option temp=$t
  echo "temp $t C, nfet_01v8 l=0.5 and nfet_01v8_lvt l=1: vgs, id per um, gm/id"
  dc vgn 0.4 0.9 0.05
  let idn = -i(vdn)
  let gmn = deriv(idn) / idn
  let idt = -i(vdt)
  let gmt = deriv(idt) / idt
  print v(gn) idn gmn idt gmt
  echo "temp $t C, pfet_01v8_lvt diode l=1.5 and bleed l=2: vsg, id per um, gm/id"
  dc vgp -0.5 -1.1 -0.05
  let vsg = -v(gp)
  let idp = i(vsp)
  let gmp = deriv(idp) / deriv(vsg)
  let gmp = gmp / idp
  let idb = -i(vdb)
  print vsg idp gmp idb
end
.endc
.end
