*==============================================================================
* channel_start_full.inc   earlier start, with R1's inner model nodes
*==============================================================================

* The start of the channel benches before it was cut to labelled nets,
* kept to compare the two.
*
* The servo closes the channel's only DC path, and VREF_F is held at DC by a
* pseudo-resistor alone, so ngspice can land on false operating points. The
* start is set near the answer: OUT, VG, the servo's nodes and R1's inner
* nodes at VREF, and VINT below VG by about 66 mV per nA of leakage. Diodes
* of 1e-18 A and no capacitance keep the servo's nodes within the rails
* while ngspice iterates, and carry nothing at the answer. The including
* deck names the channel xchannel, its nets vdd, vss, vg and out, and its
* leakage ileak.
.nodeset v(out)={vdd/2} v(vg)={vdd/2} v(xchannel.vref_f)={vdd/2}
+ v(xchannel.xservo.ra)={vdd/2} v(xchannel.xservo.rb)={vdd/2} v(xchannel.xservo.rs)={vdd/2}
+ v(xchannel.xservo.rn1)={vdd/2} v(xchannel.xservo.rn2)={vdd/2} v(xchannel.xservo.rn3)={vdd/2}
+ v(xchannel.xservo.xr11.t1)={vdd/2} v(xchannel.xservo.xr11.t2)={vdd/2}
+ v(xchannel.xservo.xr12.t1)={vdd/2} v(xchannel.xservo.xr12.t2)={vdd/2}
+ v(xchannel.xservo.xr13.t1)={vdd/2} v(xchannel.xservo.xr13.t2)={vdd/2}
+ v(xchannel.xservo.xr14.t1)={vdd/2} v(xchannel.xservo.xr14.t2)={vdd/2}
+ v(xchannel.vint)={vdd/2 - 0.066e9*ileak}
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
