# Odd runs of dummies whose length is an odd number of 5 nm grid steps, so
# each dummy strap's centre falls between two grid points

variant mirror_odd_l        mirror      {device nfet_01v8_lvt w 1 l 0.355 fingers 2 ratio {1 4} dummies 1 bulk vss}
variant mirror_odd_l_three  mirror      {device pfet_01v8_lvt w 1 l 1.005 fingers 2 ratio {1 4} dummies 3 bulk vdd}
variant pair_odd_l          diffpair    {device nfet_01v8_lvt w 1 l 0.355 fingers 4 pattern ABBA dummies 1 bulk vss}
variant mirror_min          mirror      {device nfet_01v8_lvt w 0.42 l 0.35 fingers 2 ratio {2 1} dummies 1 bulk vss}
variant mirror_min_p        mirror      {device pfet_01v8_lvt w 0.42 l 0.35 ratio {1 1 1 1} fingers 4 dummies 1 bulk vdd}
