* =============================================================================
* matching_pair.spice  Matched pair for the GDS matching check's tests
* =============================================================================
.subckt matching_pair vdd vss out ref
XA  out   ref   ref   vss  sg13_lv_nmos w=20u l=2u ng=4
XB  out   bias  bias  vss  sg13_lv_nmos w=10u l=2u ng=2
XI  bias  vdd   vss   vss  sg13_lv_nmos w=1u  l=4u
.ends matching_pair
