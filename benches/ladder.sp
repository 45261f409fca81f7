* ladder: RC at all eight codes, and the worst error the trim table leaves

.include $ROOT/benches/integrator_drive.inc

* code k holds phases 2k and 2k + 1
Vb1    b1     0      pulse(0 {vdd} {2 * t_phase} {t_edge} {t_edge} {2 * t_phase - t_edge} {4 * t_phase})
Vb2    b2     0      pulse(0 {vdd} {4 * t_phase} {t_edge} {t_edge} {4 * t_phase - t_edge} {8 * t_phase})
Vb3    b3     0      pulse(0 {vdd} {8 * t_phase} {t_edge} {t_edge} {8 * t_phase - t_edge} {16 * t_phase})

.control
* Sourced scripts see the project through this variable alone; setcs keeps
* the case of the path, which set would lower.
setcs project_root = $ROOT
source $ROOT/build/trim/table.ctl
let tran_stop = 16 * t_phase
tran 0.1n $&tran_stop

* ladder
let ladder = vector(8)
let code = 0
while code < 8
  let phase_start = 2 * code * t_phase
  source $ROOT/benches/rc.ctl
  let ladder[code] = rc
  let rc_ns = rc * 1e9
  echo "rc{$&code}_ns = $&rc_ns"
  let code = code + 1
end

source $ROOT/benches/range.ctl
.endc
.end
