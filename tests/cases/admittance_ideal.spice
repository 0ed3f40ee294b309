* admittance_ideal: ideal converter of gain {gain} on {cn} into a {cload} load
* The converter's gain has one pole at {fpole}, and the load has {rload} in
* series, so the lowest net load can fall at either end of the sweep.
.param gain=4 cn=3.3p cload=20p fpole=1e12 rload=1m
vtest drive 0 dc 0.6 ac 1
vnic drive a 0
vline drive b 0
e1 m 0 a 0 {gain}
rp m p 1k
cp p 0 {1/(2*3.14159265*1k*fpole)}
e2 n 0 p 0 1
cn n a {cn}
rl b bl {rload}
cl bl 0 {cload}
.control
ac dec 40 100k 100meg
let admittance_nic = i(vnic)
let admittance_line = i(vline)
let admittance_at = 5meg
.include ../../tb/measure/admittance.ctl
let c_cancel_pf = admittance_cancel*1e12
let c_net_pf = admittance_net_lowest*1e12
print c_cancel_pf c_net_pf
.endc
.end
