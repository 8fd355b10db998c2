# A table with one legal pair and one whose L is below the minimum

variant pair_legal      diffpair    {device nfet_01v8_lvt w 1 l 0.5 fingers 4 pattern ABBA dummies 1 bulk vss}
variant pair_short_l    diffpair    {device nfet_01v8_lvt w 1 l 0.3 fingers 4 pattern ABBA dummies 1 bulk vss}
