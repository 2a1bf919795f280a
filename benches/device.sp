npn13G2 unit gain at the shared density
.param junit=0.5m

* unit under test
xq c b e 0 npn13G2 Nx=1

* bias tees
* Large ideal chokes and blocks keep the bias off the ports, because this testbench
* characterises one device and has no IP block around it.
ie e vm dc {junit}
vm vm 0 dc -2
ce e 0 1
lb b bb 1
vbb bb 0 dc 0
cb b p1 1
lc c cc 1
vcc cc 0 dc 0.15
cc c p2 1

* 50 ohm ports, base and collector
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let vce = v(c) - v(e)
let vbe = v(b) - v(e)
echo "vce_v = $&vce"
echo "vbe_v = $&vbe"

* read fT from h21 at 20 GHz
sp lin 1 20e9 20e9
let d = (1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1
let h21 = -2 * s_2_1 / d
let ft = abs(h21) * 20e9 / 1e9
echo "ft_ghz = $&ft"

* take MSG, K and Mason's U at 61 GHz
sp lin 1 61e9 61e9
let msg = db(abs(s_2_1 / s_1_2)) / 2
let kk = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(s_1_1*s_2_2 - s_1_2*s_2_1)^2) / (2 * abs(s_1_2*s_2_1))
let ratio = s_2_1 / s_1_2
let u = db(abs(ratio - 1)^2 / (2 * kk * abs(ratio) - 2 * real(ratio))) / 2
echo "msg_db = $&msg"
echo "k_unit = $&kk"
echo "u_db = $&u"
.endc
.end
