# Guard rings whose width is an odd number of 5 nm grid steps, so the centre
# line of every side falls between two grid points. The lone rings' inner
# sizes are ones where rounding the unsnapped strip edges left it too narrow.

variant ring_p_w0p485           guard_ring  {type p inner_w 1.13 inner_h 1.255 ring_w 0.485}
variant ring_n_w0p505           guard_ring  {type n inner_w 1.15 inner_h 1.275 ring_w 0.505}
variant ring_p_w0p525           guard_ring  {type p inner_w 1.14 inner_h 1.265 ring_w 0.525}
variant ring_n_w0p845           guard_ring  {type n inner_w 1.065 inner_h 1.21 ring_w 0.845}
variant ring_p_w1p005           guard_ring  {type p inner_w 1.025 inner_h 1.13 ring_w 1.005}

variant pair_n_w0p485           diffpair    {device nfet_01v8_lvt w 0.42 l 0.35 fingers 4 pattern ABBA dummies 1 bulk vss ring_w 0.485}
variant pair_p_w0p505           diffpair    {device pfet_01v8_lvt w 0.42 l 0.35 fingers 4 pattern ABBA dummies 1 bulk vdd ring_w 0.505}
variant pair_n_w0p525           diffpair    {device nfet_01v8_lvt w 1 l 0.355 fingers 4 pattern ABBA dummies 1 bulk vss ring_w 0.525}
variant pair_p_w0p845           diffpair    {device pfet_01v8_lvt w 0.5 l 0.35 fingers 8 pattern {ABBA BAAB} dummies 2 bulk vdd ring_w 0.845}
variant pair_n_w1p005           diffpair    {device nfet_01v8_lvt w 0.42 l 0.35 fingers 4 pattern ABBA dummies 1 bulk vss ring_w 1.005}

variant mirror_n_w0p485         mirror      {device nfet_01v8_lvt w 0.42 l 0.35 fingers 2 ratio {1 2} dummies 1 bulk vss ring_w 0.485}
variant mirror_p_w0p505         mirror      {device pfet_01v8_lvt w 0.42 l 0.35 fingers 2 ratio {1 2} dummies 1 bulk vdd ring_w 0.505}
variant mirror_n_w0p525         mirror      {device nfet_01v8_lvt w 1 l 0.355 fingers 2 ratio {1 2} dummies 3 bulk vss ring_w 0.525}
variant mirror_p_w0p845_cas     mirror      {device pfet_01v8_lvt w 0.42 l 0.35 fingers 2 ratio {1 2} dummies 1 bulk vdd ring_w 0.845 cascode_device pfet_01v8_lvt cascode_w 0.5 cascode_l 0.35}
variant mirror_n_w1p005_gate    mirror      {device nfet_01v8_lvt w 0.42 l 0.35 fingers 1 ratio {2} dummies 1 bulk vss ring_w 1.005 input gate}
