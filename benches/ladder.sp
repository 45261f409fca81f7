* ladder: in-band RC at all eight codes, and the worst error the trim table leaves
* -----------------------------------------------------------------------------
* ladder.sp      in-band RC ladder and worst trim-table error
* -----------------------------------------------------------------------------

.include $ROOT/benches/integrator_ac.inc

.control
* Sourced scripts see the project through this variable alone; setcs keeps
* the case of the path, which set would lower.
setcs project_root = $ROOT
source $ROOT/build/trim/table.ctl

* The ladder and its index live in the const plot, which every analysis
* reads through.
setplot const
let ladder = vector(8)
let code = 0
while code < 8
  alterparam code = $&code
  reset
  source $ROOT/benches/inband.ctl
  let ladder[code] = rc
  let rc_ns = rc * 1e9
  echo "rc{$&code}_ns = $&rc_ns"
  let code = code + 1
end

source $ROOT/benches/range.ctl
.endc
.end
