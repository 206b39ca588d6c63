# INV_X1 sizes saved in Latin-1, so the micro sign of µm is byte 0xb5 and not UTF-8
cell: INV_X1
function: "!A"
devices:
  MN: {w: 0.74, l: 0.13}   # µm
  MP: {w: 1.12, l: 0.13}   # µm
