# Decaps in the free sites before detailed routing. They raise the Activ, GatPoly and Metal1
# density toward the kit's rules, and placed after routing they broke the routes. The plain
# fillers close the gaps that no decap fits.
filler_placement {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement
