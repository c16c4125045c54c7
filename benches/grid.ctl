* Fusarow step grid
* Gives VGRID a corner every nanosecond from each grid_from to its grid_to, so that the
* run takes steps of at most 1 ns there and up to the .tran limit between the windows.
* The windows must be in order and must not overlap.
let corners = 1 + floor((grid_to - grid_from) / 1n + 1e-6)
let grid = vector(floor(2 * mean(corners) * length(corners) + 0.5))
let point = 0
let window = 0
while window lt length(grid_from)
  let step = 0
  while step lt corners[window]
    let grid[2 * point] = grid_from[window] + step * 1n
    let grid[2 * point + 1] = 1m * (point - 2 * floor(point / 2))
    let point = point + 1
    let step = step + 1
  end
  let window = window + 1
end
alter vgrid pwl = grid
