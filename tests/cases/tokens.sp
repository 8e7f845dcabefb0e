* a test fixture: bench tokens with offsets (pv::run_folder)
V1 a 0 pwl(0 0 {TSTEP} 1 {TSTEP+3u} 2 {TSTEP-0.5u} 3 {TSTEP+10n} 4)
.end
