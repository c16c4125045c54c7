* Fusarow accesses run
* Counts the rises of DONE after runs_from into accesses_run. Every access, read or write,
* raises DONE once, and a refused CLK edge raises none.
let done_after = (v(xdut.done) gt half) * (time gt runs_from)
let points = length(done_after)
let done_rises = done_after[1, points - 1] gt done_after[0, points - 2]
let accesses_run = floor(mean(done_rises) * (points - 1) + 0.5)
