* Fusarow storage nodes of every cell, saved for cells.ctl
let row = 0
while row lt 16
  set cell_row = "$&row"
  let column = 0
  while column lt 16
    set cell_column = "$&column"
    save v(xdut.xarray.xr{$cell_row}c{$cell_column}_q) v(xdut.xarray.xr{$cell_row}c{$cell_column}_qb)
    let column = column + 1
  end
  let row = row + 1
end
