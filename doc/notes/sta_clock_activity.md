# OpenSTA ignores the recorded clock rate

A record at 6 MHz reported 39.5 uW against 42.1 uW for the same record at 12 MHz, where about half was expected.

report_power takes the activity of the clock network from the clock that create_clock defines, not from the VCD, and the flip-flops' clock pins carry most of the power. With the clock fixed at 12 MHz, the VCD only moved the data activity.

The script defines the clock at the record's own period, found from the intervals between its rising CLK edges, and fails when that period varies by more than 1%. The half-rate record now gives half the dynamic power, and a test keeps it so.
