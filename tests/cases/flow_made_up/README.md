# Made-up flow reports

Every file under this folder is a made-up excerpt of an ORFS report, written for the tests of
flow/reports.py. The numbers are not results of the trim search and must not be quoted.

The detailed router ends with 2 DRC violations after passes with 374 and 12, and its DRC report
lists both. The last antenna check finds 1 net after an earlier check found 3. The final report
counts 3 slew, 1 capacitance and 2 hold violations. The slow corner's timing log has a setup slack
of 11.9849 ns and a hold slack of -0.042 ns over 1756 cells of 28095.984 um2.
