* top_frames.inc  TM frames, written by benches/top_frames.py
vtm tm_src 0 pwl(
+ 0.000000000e+00 0
+ 7.152000000e-03 0
+ 7.152005000e-03 {vddl}
+ 7.202000000e-03 {vddl}
+ 7.202005000e-03 0
+ 7.212000000e-03 0
+ 7.212005000e-03 {vddl}
+ 7.222000000e-03 {vddl}
+ 7.222005000e-03 0
+ 7.232000000e-03 0
+ 7.232005000e-03 {vddl}
+ 7.252000000e-03 {vddl}
+ 7.252005000e-03 0
+ 7.262000000e-03 0
+ 7.262005000e-03 {vddl}
+ 7.272000000e-03 {vddl}
+ 7.272005000e-03 0
+ 7.292000000e-03 0
+ 7.292005000e-03 {vddl}
+ 7.322000000e-03 {vddl}
+ 7.322005000e-03 0
+ 7.332000000e-03 0
+ 7.332005000e-03 {vddl}
+ 7.352000000e-03 {vddl}
+ 7.352005000e-03 0
+ 7.502000000e-03 0
+ 7.502005000e-03 {vddl}
+ 7.552000000e-03 {vddl}
+ 7.552005000e-03 0
+ 7.562000000e-03 0
+ 7.562005000e-03 {vddl}
+ 7.572000000e-03 {vddl}
+ 7.572005000e-03 0
+ 7.592000000e-03 0
+ 7.592005000e-03 {vddl}
+ 7.602000000e-03 {vddl}
+ 7.602005000e-03 0
+ 7.612000000e-03 0
+ 7.612005000e-03 {vddl}
+ 7.622000000e-03 {vddl}
+ 7.622005000e-03 0
+ 7.642000000e-03 0
+ 7.642005000e-03 {vddl}
+ 7.672000000e-03 {vddl}
+ 7.672005000e-03 0
+ 7.682000000e-03 0
+ 7.682005000e-03 {vddl}
+ 7.702000000e-03 {vddl}
+ 7.702005000e-03 0
+ 9.452000000e-03 0
+ 9.452005000e-03 {vddl}
+ 9.502000000e-03 {vddl}
+ 9.502005000e-03 0
+ 9.512000000e-03 0
+ 9.512005000e-03 {vddl}
+ 9.522000000e-03 {vddl}
+ 9.522005000e-03 0
+ 9.542000000e-03 0
+ 9.542005000e-03 {vddl}
+ 9.552000000e-03 {vddl}
+ 9.552005000e-03 0
+ 9.562000000e-03 0
+ 9.562005000e-03 {vddl}
+ 9.572000000e-03 {vddl}
+ 9.572005000e-03 0
+ 9.592000000e-03 0
+ 9.592005000e-03 {vddl}
+ 9.632000000e-03 {vddl}
+ 9.632005000e-03 0
+ 9.642000000e-03 0
+ 9.642005000e-03 {vddl}
+ 9.652000000e-03 {vddl}
+ 9.652005000e-03 0
+ 1.140200000e-02 0
+ 1.140200500e-02 {vddl}
+ 1.145200000e-02 {vddl}
+ 1.145200500e-02 0
+ 1.146200000e-02 0
+ 1.146200500e-02 {vddl}
+ 1.147200000e-02 {vddl}
+ 1.147200500e-02 0
+ 1.149200000e-02 0
+ 1.149200500e-02 {vddl}
+ 1.150200000e-02 {vddl}
+ 1.150200500e-02 0
+ 1.151200000e-02 0
+ 1.151200500e-02 {vddl}
+ 1.152200000e-02 {vddl}
+ 1.152200500e-02 0
+ 1.154200000e-02 0
+ 1.154200500e-02 {vddl}
+ 1.160200000e-02 {vddl}
+ 1.160200500e-02 0
+ )
