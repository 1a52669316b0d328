# ------------------------------------------------------------------
# rule_list_missing_key.toml   rule list naming a key the kit lacks
# ------------------------------------------------------------------
# Cnt.z is not an SG13G2 rule, and the kit has no key Cnt_z.

title = "SG13G2 Layout Rules"

[grid]
kit_key = "grid"
meaning = "Drawing grid"
section = "3.1 Grid Rules"

[rule."Cnt.b"]
kit_key = "Cnt_b"
meaning = "Min. Cont space"
section = "5.14 Cont"

[rule."Cnt.z"]
kit_key = "Cnt_z"
meaning = "Rule with no value in the kit"
section = "5.14 Cont"
