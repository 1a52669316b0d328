# ------------------------------------------------------------------
# maximal_deck_without_m3c1.drc   rule deck that never states M3.c1
# ------------------------------------------------------------------
-> do
    Via1.ext_outside(EdgeSeal).ext_enclosed(Metal2_outside_EdgeSeal, 0.005.um, max_angle: 180)
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
-> do
    V1_Nsram_outside_EdgeSeal.drc(enclosed(Metal2_outside_EdgeSeal, projection) < 0.05.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
-> do
    Via2.ext_outside(EdgeSeal).ext_enclosed(Metal3_outside_EdgeSeal, 0.005.um, max_angle: 180)
end.().output("M3.c", "Min. Metal3 enclosure of Via2 = 0.005")
