variant pair_legal diffpair {device nfet_01v8_lvt w 1 l 0.5
