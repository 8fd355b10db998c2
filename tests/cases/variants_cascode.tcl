# Cascode rows in the forms that no shipped variant takes: longer than the
# unit row, on an odd length with three dummies, over three outputs, and
# with the gates a port

variant cascode_long        mirror      {device pfet_01v8_lvt w 1 l 0.35 fingers 2 ratio {1 4} dummies 1 bulk vdd cascode_device pfet_01v8_lvt cascode_w 2 cascode_l 1.5}
variant cascode_odd_native  mirror      {device nfet_01v8_lvt w 1 l 1 fingers 2 ratio {1 4} dummies 3 bulk vss cascode_device nfet_03v3_nvt cascode_w 1.5 cascode_l 0.505}
variant cascode_three       mirror      {device nfet_01v8_lvt w 0.5 l 1 fingers 4 ratio {1 1 4} dummies 1 bulk vss cascode_device nfet_01v8_lvt cascode_w 0.42 cascode_l 0.5}
variant cascode_gate        mirror      {device nfet_01v8_lvt w 1 l 2 fingers 2 ratio {1 4} dummies 1 bulk vss input gate cascode_device nfet_03v3_nvt cascode_w 2 cascode_l 0.9}
variant gate_native         mirror      {device nfet_03v3_nvt w 1 l 0.5 fingers 2 ratio {4} dummies 1 bulk vss input gate}
