# Model: a late READY cut short by the run's stop

With the planted R1 slip, the model's real-crystal run at slow_caplow gave READY between 25 and
30 ms, and the testbench's stop at 30 ms ended the run before the 5 ms of settling after READY.
The bench then failed on the missing amplitude line (`key "amplitude_ua" not known`), and the
faults check counted the crash as no catch (`signoff run signoff/iw_caplow.toml`).

The stop now ends the run only when READY has not come, so a late READY still gets its
settling, and a run without READY prints its length as the start-up, which fails the row.
