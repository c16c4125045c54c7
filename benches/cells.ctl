* Fusarow cells against the contents that the bench expects
* Counts in wrong_bits the cells whose q and qb, at the time in moment, do not hold the bit
* that the 32 words in memory give them, with q and qb on opposite sides of half supply.
* word_wrong holds the count of each word. Bit i of word w is in row w/2, column 2i + w mod 2.
let wrong_bits = 0
let word_wrong = vector(32) * 0
let row = 0
while row lt 16
  set cell_row = "$&row"
  let column = 0
  while column lt 16
    set cell_column = "$&column"
    let word = 2 * row + column - 2 * floor(column / 2)
    let weight = 2 ^ floor(column / 2)
    let wanted = floor(memory[word] / weight) - 2 * floor(memory[word] / (2 * weight))

    * both nodes start at half supply, which a failed measure keeps and which holds no bit
    let q_level = half
    let qb_level = half
    meas tran q_level find v(xdut.xarray.xr{$cell_row}c{$cell_column}_q) at=$&moment
    meas tran qb_level find v(xdut.xarray.xr{$cell_row}c{$cell_column}_qb) at=$&moment
    let held = wanted * (q_level gt half) * (qb_level lt half) + (1 - wanted) * (q_level lt half) * (qb_level gt half)
    let word_wrong[word] = word_wrong[word] + 1 - held
    let wrong_bits = wrong_bits + 1 - held
    let column = column + 1
  end
  let row = row + 1
end
