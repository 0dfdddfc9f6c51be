* ----------------------------------------------------------------------------
* enc_ideal.sp    test case: a behavioural dr_enc_1 that decides at VT
* ----------------------------------------------------------------------------
* While CLK is above half the supply, the rail of A's value rises to HIGH
* and the other sits at LOW (shares of the supply); A counts as 1 above
* VT.  INVERT = 1 raises Y_N in place of Y whenever A is 1.
.subckt dr_enc_1 A CLK VGND VNB VPB VPWR Y Y_N vt=1.0 high=1.0 low=0.0 invert=0
by  Y   VGND v = v(VPWR) * (v(CLK) > v(VPWR) / 2) *
+  (((v(A) > {vt}) && ({invert} < 0.5)) ? {high} : {low})
byn Y_N VGND v = v(VPWR) * (v(CLK) > v(VPWR) / 2) *
+  (((v(A) <= {vt}) || ({invert} > 0.5)) ? {high} : {low})
.ends
