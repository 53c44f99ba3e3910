* FINCAL im3 bench after the search (benches/search.sp): on at xtrtol 3 for 20 ns past cal_done, so
* that benches/search_result.sp can read the code. The record at that code is benches/im3_record.sp.
meas tran t_done when v(cal_done)=0.6 rise=1
let t_end = t_done + 20n
delete all
stop when time > $&t_end
resume
