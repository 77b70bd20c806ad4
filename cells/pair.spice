.subckt pair DA DB GA GB S VSS
XMA_1 DA GA S VSS sg13_hv_nmos w=4u l=1u ng=1
XMA_2 DA GA S VSS sg13_hv_nmos w=4u l=1u ng=1
XMA_3 DA GA S VSS sg13_hv_nmos w=4u l=1u ng=1
XMA_4 DA GA S VSS sg13_hv_nmos w=4u l=1u ng=1
XMB_1 DB GB S VSS sg13_hv_nmos w=4u l=1u ng=1
XMB_2 DB GB S VSS sg13_hv_nmos w=4u l=1u ng=1
XMB_3 DB GB S VSS sg13_hv_nmos w=4u l=1u ng=1
XMB_4 DB GB S VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_2 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_3 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_4 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_5 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_6 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_7 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_8 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_9 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_10 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_11 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_12 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_13 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_14 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_15 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XDUM_16 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1
.ends pair
