ref_mirror channel-length modulation of the two output devices, tt, 27 C
.lib cornerMOShv.lib mos_tt
.option seed=1
.temp 27

* NMOS STAGE
* NA sets NB's gate from 100 uA, as IREF does in the cell.
VS s 0 3.3
IA s na 100u
XNA na na 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=20
XNB dn na 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=2
VDN dn 0 1.8

* PMOS STAGE
* PA sets PB's gate from 10 uA, the current of the middle branch.
VDD vdd 0 3.3
IB pp 0 10u
XPA pp pp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XPB dp pp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=100
VDP dp 0 1.9

.control
set num_threads=1
op
let vgs_na_v = v(na)
let vsg_pa_v = 3.3 - v(pp)
print vgs_na_v vsg_pa_v

* NB DRAIN SWEEP
* NB's drain sits at v(PG), 1.8146 V in the bench at tt, 27 C, 3.3 V and OUT at 1.9 V.
* NA's own drain sits at v(IREF), 1.2495 V.
dc vdn 0 3.3 0.005
let id = -i(vdn)
let gds = deriv(id)
meas dc id_nb find id at=1.8146
meas dc gds_nb find gds at=1.8146
meas dc id_na find id at=1.2495
meas dc gds_na find gds at=1.2495
let id_nb_ua = 1e6 * id_nb
let lambda_n_per_v = gds_nb / (id_nb - gds_nb * 1.8146)
let lambda_n_diode_per_v = gds_na / (id_na - gds_na * 1.2495)
print id_nb_ua lambda_n_per_v lambda_n_diode_per_v

* PB DRAIN SWEEP
* OUT at 1.9 V puts 1.4 V across PB, and PA has 1.4854 V across it.
dc vdp 0 3.3 0.005
let id = i(vdp)
let gds = -deriv(id)
meas dc id_pb find id at=1.9
meas dc gds_pb find gds at=1.9
meas dc id_pa find id at=1.8146
meas dc gds_pa find gds at=1.8146
let id_pb_ma = 1e3 * id_pb
let lambda_p_per_v = gds_pb / (id_pb - gds_pb * 1.4)
let lambda_p_diode_per_v = gds_pa / (id_pa - gds_pa * 1.4854)
print id_pb_ma lambda_p_per_v lambda_p_diode_per_v
.endc
.end
