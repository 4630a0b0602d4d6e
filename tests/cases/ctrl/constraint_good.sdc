array set tco_max {
  rwlen   0.50
  le      0.50
  wwlen   0.40
  wen     0.50
  pre_n   0.30 0.50
  park    0.50
  addr_l  1.20
  din_l   1.00
}
array set tco_min {
  rwlen   0.05
  le      0.05
  wwlen   0.08
  wen     0.05
  pre_n   0.05
  park    0.05
  addr_l  0.12
  din_l   0.05
}
