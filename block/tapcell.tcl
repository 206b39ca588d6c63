# TAP serves as endcap too. At 18 um every row gets a tap at both ends, and no device lies more than 20 um
# from a tie of its well (LU.a, LU.b).
tapcell -tapcell_master TAP -endcap_master TAP -distance 18
