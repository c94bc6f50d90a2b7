# TAP_VNW every 28 um in a row, staggered between rows, and at both ends of every row segment
tapcell -distance 14 -tapcell_master TAP_VNW -endcap_master TAP_VNW
