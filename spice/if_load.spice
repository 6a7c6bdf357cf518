.subckt if_load in_p in_n if_p if_n vss
* series isolation
xrx_p in_p if_p vss rppd w=1u l=1.4u
xrx_n in_n if_n vss rppd w=1u l=1.4u

* load
xrd_p if_p vss vss rppd w=1u l=17u
xrd_n if_n vss vss rppd w=1u l=17u
xcif_p if_p vss cap_cmim w=6u l=6u
xcif_n if_n vss cap_cmim w=6u l=6u
.ends if_load
