# ------------------------------------------------------------------
# rule_table_small.toml   the rules the slice spec reads
# ------------------------------------------------------------------
# Values as in SG13G2 Layout Rules, sections on Activ, NWell and latch-up.

grid = 0.005

[rule."Act.b"]
value = 0.21

[rule."NW.c"]
value = 0.31

[rule."NW.d"]
value = 0.31

[rule."NW.f"]
value = 0.24

[rule."LU.a"]
value = 20.0

[rule."LU.b"]
value = 20.0
