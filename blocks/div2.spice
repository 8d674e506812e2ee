* div2: static master-slave divide-by-two clocked on both DCO edges (CK, CKB = CKV, CKVB).
* Master transparent while CK is low: Q = I. Slave transparent while CK is high: I = QB.
* So I moves on CK rises and Q on CK falls, a quarter of the output period after I: I, Q, IB, QB
* rise in that order, 90 degrees apart, spaced by CK's high and low times.
* The two latches are the same differential cell, and each output drives one latch input plus its
* output buffer, so the four outputs are loaded alike; CK and CKB see equal gate loads.
* No reset: all four states of the two latches lie on the divide-by-two cycle.
* Leaf: latch. Wire caps: 2 fF + 0.5 fF per fan-out (latch input, output buffer).
.subckt div2 VDD VSS CK CKB I Q IB QB
* master: D = I, enabled by CKB (CK low)
XM I IB CKB CK Q QB VDD VSS latch
* slave: D = QB, enabled by CK (CK high)
XS QB Q CK CKB I IB VDD VSS latch
C_I I VSS 3f
C_Q Q VSS 3f
C_IB IB VSS 3f
C_QB QB VSS 3f
.ends div2
