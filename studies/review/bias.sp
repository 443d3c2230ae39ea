* diode-connected bias devices
.include corner.inc

VDD vdd 0 3.3
IP gp 0 500n
XM1 gp gp vdd vdd sg13_hv_pmos w=20u l=2u ng=2

IN vdd gn 125n
XM2 gn gn 0 0 sg13_hv_nmos w=24u l=3u ng=3

.control
set num_threads=1
op

let pmos_vsg = @n.xm1.nsg13_hv_pmos[vgs]
let pmos_vdsat = @n.xm1.nsg13_hv_pmos[vdss]
let pmos_vth = @n.xm1.nsg13_hv_pmos[vth]
let pmos_id = @n.xm1.nsg13_hv_pmos[ids]
let nmos_vgs = @n.xm2.nsg13_hv_nmos[vgs]
let nmos_vdsat = @n.xm2.nsg13_hv_nmos[vdss]
let nmos_vth = @n.xm2.nsg13_hv_nmos[vth]
let nmos_id = @n.xm2.nsg13_hv_nmos[ids]

echo "pmos_vsg = $&pmos_vsg"
echo "pmos_vdsat = $&pmos_vdsat"
echo "pmos_vth = $&pmos_vth"
echo "pmos_id = $&pmos_id"
echo "nmos_vgs = $&nmos_vgs"
echo "nmos_vdsat = $&nmos_vdsat"
echo "nmos_vth = $&nmos_vth"
echo "nmos_id = $&nmos_id"
.endc
.end
