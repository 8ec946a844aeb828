* read path leakage of one column asleep, bitlines settled with precharge off

* Asleep as in the sleep bench: HOLD high, VDDP collapsed (held at 0 V here, which
* overstates what flows into it), precharge and write drivers off, header in its diode state.
vvdd vdd 0 {vdd}
vvddc_feed vddc_in 0 {vdd}
vhold hold 0 {vdd}
vholdb holdb 0 0
vpchb pchb 0 {vdd}
vvddp vddp 0 0

* cells, alternate data, wordlines clamped low
xcell0 bl blb 0 vddc vdd 0 bitcell
xcell1 bl blb 0 vddc vdd 0 bitcell
xcell2 bl blb 0 vddc vdd 0 bitcell
xcell3 bl blb 0 vddc vdd 0 bitcell
xcell4 bl blb 0 vddc vdd 0 bitcell
xcell5 bl blb 0 vddc vdd 0 bitcell
xcell6 bl blb 0 vddc vdd 0 bitcell
xcell7 bl blb 0 vddc vdd 0 bitcell
xcell8 bl blb 0 vddc vdd 0 bitcell
xcell9 bl blb 0 vddc vdd 0 bitcell
xcell10 bl blb 0 vddc vdd 0 bitcell
xcell11 bl blb 0 vddc vdd 0 bitcell
xcell12 bl blb 0 vddc vdd 0 bitcell
xcell13 bl blb 0 vddc vdd 0 bitcell
xcell14 bl blb 0 vddc vdd 0 bitcell
xcell15 bl blb 0 vddc vdd 0 bitcell
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)=0 v(xcell15.qb)={vdd}

* column periphery outside the read path
xheader 0 hold holdb vddc vddc_in vddp 0 header
xprech bl blb pchb 0 0 vdd vddp 0 prech_write
xwbl bl 0 cparasitic c=9f
xwblb blb 0 cparasitic c=9f
xwvddc vddc 0 cparasitic c=10f

* read path on its own sources, the bitlines through 0 V probes
vsa_vdd sa_vdd 0 {vdd}
vsa_vddl sa_vddl 0 {vddl}
vsa_bl bl sa_bl 0
vsa_blb blb sa_blb 0
xsense sa_bl sa_blb sae pchb hold holdb q sa_vdd vddp sa_vddl 0 sense_amp
.param qhigh = 1
.ic v(xsense.ql)={qhigh*vdd} v(xsense.qlb)={vdd - qhigh*vdd}
vload_vddl load_vddl 0 {vddl}
xqload qload q load_vddl 0 sg13g2_inv_1

vrep_vdd rep_vdd 0 {vdd}
xrep 0 0 0 pchb hold holdb sae rep_vdd vddp 0 replica

.control
* Q held high, then low
let state = 1
while state >= 0
  if state < 1
    alterparam qhigh = 0
    reset
  end
  tran 50p 20n
  meas tran i_sa_vdd avg i(vsa_vdd) from=10n to=20n
  meas tran i_sa_vddl avg i(vsa_vddl) from=10n to=20n
  meas tran i_bl avg i(vsa_bl) from=10n to=20n
  meas tran i_blb avg i(vsa_blb) from=10n to=20n
  meas tran i_rep avg i(vrep_vdd) from=10n to=20n
  meas tran v_bl avg v(bl) from=10n to=20n
  meas tran v_q avg v(q) from=10n to=20n
  let sa_vdd_na = -i_sa_vdd*1e9
  let sa_vddl_na = -i_sa_vddl*1e9
  let isolation_na = (i_bl + i_blb)*1e9
  let replica_na = -i_rep*1e9
  let column_na = sa_vdd_na + sa_vddl_na + isolation_na
  echo "q_asleep_v = $&v_q"
  echo "bl_asleep_v = $&v_bl"
  echo "sa_vdd_na = $&sa_vdd_na"
  echo "sa_vddl_na = $&sa_vddl_na"
  echo "isolation_na = $&isolation_na"
  echo "replica_na = $&replica_na"
  echo "read_path_column_na = $&column_na"
  let state = state - 1
end
rusage all
.endc
.end
