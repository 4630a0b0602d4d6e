array set tco_max {
  addr_l   1.20
  read_q   0.50
  write_q  0.40
  pre_n    0.30 0.50
  park     0.50
  din_l    1.00
}
array set tco_min {
  addr_l   0.12
  read_q   0.05
  write_q  0.08
  pre_n    0.05
  park     0.05
  din_l    0.05
}
