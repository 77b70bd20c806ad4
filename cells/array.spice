.subckt array A1 A2 B1 B2 VSS
XRA_1 A1 ra_1 VSS rhigh w=0.5u l=10u b=0
XRA_2 ra_1 ra_2 VSS rhigh w=0.5u l=10u b=0
XRA_3 ra_2 ra_3 VSS rhigh w=0.5u l=10u b=0
XRA_4 ra_3 A2 VSS rhigh w=0.5u l=10u b=0
XRB_1 B1 rb_1 VSS rhigh w=0.5u l=10u b=0
XRB_2 rb_1 rb_2 VSS rhigh w=0.5u l=10u b=0
XRB_3 rb_2 rb_3 VSS rhigh w=0.5u l=10u b=0
XRB_4 rb_3 rb_4 VSS rhigh w=0.5u l=10u b=0
XRB_5 rb_4 rb_5 VSS rhigh w=0.5u l=10u b=0
XRB_6 rb_5 rb_6 VSS rhigh w=0.5u l=10u b=0
XRB_7 rb_6 rb_7 VSS rhigh w=0.5u l=10u b=0
XRB_8 rb_7 B2 VSS rhigh w=0.5u l=10u b=0
XDUM_1 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_2 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_3 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_4 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_5 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_6 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_7 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_8 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_9 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_10 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_11 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_12 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_13 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_14 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_15 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_16 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_17 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_18 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_19 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_20 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_21 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_22 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_23 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_24 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_25 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_26 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_27 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_28 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_29 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_30 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_31 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_32 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_33 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_34 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_35 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_36 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_37 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_38 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_39 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_40 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_41 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_42 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_43 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_44 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_45 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_46 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_47 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_48 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_49 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_50 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_51 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_52 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_53 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_54 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_55 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_56 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_57 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_58 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_59 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_60 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_61 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_62 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_63 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_64 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_65 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_66 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_67 VSS VSS VSS rhigh w=0.5u l=10u b=0
XDUM_68 VSS VSS VSS rhigh w=0.5u l=10u b=0
.ends array
