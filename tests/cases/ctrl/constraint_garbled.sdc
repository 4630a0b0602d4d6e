array set tco_max {
  rwlen   0.50
  le      0.50
  wwlen   0.40
  wen     0.50
  pre_n   0.50
  park    0.50
  addr_l  1.20
  din_l   1.0O
}
