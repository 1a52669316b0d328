# ------------------------------------------------------------------
# maximal_deck_two_values.drc   rule deck stating M2.c1 twice, unequal
# ------------------------------------------------------------------
-> do
    V1_Nsram_outside_EdgeSeal.drc(enclosed(Metal2_outside_EdgeSeal, projection) < 0.05.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
-> do
    V2_Nsram_outside_EdgeSeal.drc(enclosed(Metal3_outside_EdgeSeal, projection) < 0.05.um)
end.().output("M3.c1", "Min. Metal3 endcap enclosure of Via2 = 0.05")
-> do
    V1_Nsram_outside_EdgeSeal.drc(enclosed(Metal2_outside_EdgeSeal, projection) < 0.06.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.06")
