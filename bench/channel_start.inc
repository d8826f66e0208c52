*==============================================================================
* channel_start.inc   operating-point start of the channel benches
*==============================================================================

* The servo closes the channel's only DC path, so ngspice can land on false
* operating points. The start stands on labelled nets only, so that it
* reaches the same nets after extraction: OUT, VG, VREF_F, VREF_F1, the
* servo's nets and R1's joints at VREF, VINT below VG by about 66 mV per nA
* of leakage, the supply detector's timer run out with VREF_F released, and
* A0's first-stage outputs and the bias lines near their values at tt, where
* ngspice then needs no gmin stepping. Diodes of 1e-18 A and no capacitance keep the servo's nets within
* the rails while ngspice iterates, and carry nothing at a true operating
* point, which channel_op.inc checks. The including deck names the channel
* xchannel, its nets vdd, vss, vg, out and vref, and its leakage ileak.
.nodeset v(out)={vdd/2} v(vg)={vdd/2} v(xchannel.vref_f)={vdd/2}
+ v(xchannel.xservo.ra)={vdd/2} v(xchannel.xservo.rb)={vdd/2} v(xchannel.xservo.rs)={vdd/2}
+ v(xchannel.xservo.rn1)={vdd/2} v(xchannel.xservo.rn2)={vdd/2} v(xchannel.xservo.rn3)={vdd/2}
+ v(xchannel.vint)={vdd/2 - 0.066e9*ileak} v(xchannel.vref_f1)={vdd/2}
+ v(xchannel.xbias.dy)=0 v(xchannel.xbias.pt)={vdd} v(xchannel.xbias.por)=0 v(xchannel.xbias.porb)={vdd}
+ v(xchannel.xamp.d1)={vdd-0.5} v(xchannel.xamp.d2)={vdd-0.5} v(xchannel.ib_a0)=0.79 v(xchannel.ib_oa1)=0.74 v(xchannel.ib_oa2)=0.74
+ v(xchannel.xbias.vn)=0.47 v(xchannel.xbias.vp)={vdd-0.67} v(xchannel.xbias.vl)={vdd-0.45} v(xchannel.vga)=1.25
+ v(xchannel.xbias.nr)=0.1 v(xchannel.xbias.vc)={vdd/2} v(xchannel.xbias.da)=0.65
* KLU halves the time of an operating point on the extracted cells, and
* moves the offsets by at most 11 uV against Sparse 1.3.
.options klu
.model dclamp d is=1e-18 cjo=0
dhout out                  vdd dclamp
dlout vss                  out dclamp
dhra  xchannel.xservo.ra   vdd dclamp
dlra  vss   xchannel.xservo.ra dclamp
dhrb  xchannel.xservo.rb   vdd dclamp
dlrb  vss   xchannel.xservo.rb dclamp
dhrs  xchannel.xservo.rs   vdd dclamp
dlrs  vss   xchannel.xservo.rs dclamp
dhrn1 xchannel.xservo.rn1  vdd dclamp
dlrn1 vss  xchannel.xservo.rn1 dclamp
dhrn2 xchannel.xservo.rn2  vdd dclamp
dlrn2 vss  xchannel.xservo.rn2 dclamp
dhrn3 xchannel.xservo.rn3  vdd dclamp
dlrn3 vss  xchannel.xservo.rn3 dclamp
dhint xchannel.vint        vdd dclamp
dlint vss        xchannel.vint dclamp
