* ------------------------------------------------------------------------------------------------
* div2.spice
* Divider stand-in: two analog latches on CK and CKB
* ------------------------------------------------------------------------------------------------
* Quadrature divide-by-two on both clock edges, as blocks/div2.spice does it. I follows QB while CK
* is high and Q follows I while CKB is high, so I moves on CK rises and Q on CKB rises, a quarter
* of the output period later. IB and QB are the complements. Same name and ports as
* blocks/div2.spice.
*
* Each latch is a 1 aF node that follows its input with a 20 ps time constant while its clock is
* above 0.65 VDD, so the model places no breakpoints and no events, and its tail costs no time
* steps. Each output is a quintic step of its latch from 10 to 90% of VDD, flat beyond. With 50 ps
* clock edges an output crosses VDD/2 about 21 ps after its clock does, with a 24 ps 10-90% edge.
.subckt div2 VDD VSS CK CKB I Q IB QB

* clock levels
bck ck_on 0 v = 0.5*(1 + tanh((v(CK,VSS) - {0.65*vdd})/0.05))
bckb ckb_on 0 v = 0.5*(1 + tanh((v(CKB,VSS) - {0.65*vdd})/0.05))

* latches
bi 0 lat_i i = 5e-8*v(ck_on)*({vdd} - v(lat_q) - v(lat_i))
ci lat_i 0 1e-18
ri lat_i 0 1e15
bq 0 lat_q i = 5e-8*v(ckb_on)*(v(lat_i) - v(lat_q))
cq lat_q 0 1e-18
rq lat_q 0 1e15

* outputs
bxi xi 0 v = min(max((v(lat_i)/{vdd} - 0.1)/0.8, 0), 1)
bxq xq 0 v = min(max((v(lat_q)/{vdd} - 0.1)/0.8, 0), 1)
bo_i I VSS v = {vdd}*v(xi)*v(xi)*v(xi)*(10 - 15*v(xi) + 6*v(xi)*v(xi))
bo_q Q VSS v = {vdd}*v(xq)*v(xq)*v(xq)*(10 - 15*v(xq) + 6*v(xq)*v(xq))
bo_ib IB VSS v = {vdd}*(1 - v(xi)*v(xi)*v(xi)*(10 - 15*v(xi) + 6*v(xi)*v(xi)))
bo_qb QB VSS v = {vdd}*(1 - v(xq)*v(xq)*v(xq)*(10 - 15*v(xq) + 6*v(xq)*v(xq)))
.ends div2
