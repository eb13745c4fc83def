* RC stand-in for the channel with capacitive crosstalk: a known-answer input of the lane bench tests
* Each line is three 10 ohm sections with 150 fF at the two inner nodes, and the 200 fF pads
* sit at every port. Each aggressor line couples 15 fF at each inner node into the victim line
* of its own polarity. The loss switches of the project's channel are accepted and ignored.
.subckt standin_line near far inner1 inner2
r1 near inner1 10
r2 inner1 inner2 10
r3 inner2 far 10
c1 inner1 0 150f
c2 inner2 0 150f
cnear near 0 200f
cfar far 0 200f
.ends standin_line

.subckt channel vn_p vn_n vf_p vf_n a1n_p a1n_n a1f_p a1f_n a2n_p a2n_n a2f_p a2f_n params: skin=1 dielectric=1
xvp vn_p vf_p vp1 vp2 standin_line
xvn vn_n vf_n vn1 vn2 standin_line
x1p a1n_p a1f_p a1p1 a1p2 standin_line
x1n a1n_n a1f_n a1n1 a1n2 standin_line
x2p a2n_p a2f_p a2p1 a2p2 standin_line
x2n a2n_n a2f_n a2n1 a2n2 standin_line

* crosstalk
cx1p1 a1p1 vp1 15f
cx1p2 a1p2 vp2 15f
cx1n1 a1n1 vn1 15f
cx1n2 a1n2 vn2 15f
cx2p1 a2p1 vp1 15f
cx2p2 a2p2 vp2 15f
cx2n1 a2n1 vn1 15f
cx2n2 a2n2 vn2 15f
.ends channel
