# Function bench: pin edges inside the gain window

The function bench's budget code read each state's gain over the last whole
periods before a control pin crossed half of VDD. That window takes in the
first 0.5 ns of the next pin's 1 ns edge, and the edge couples into RFOUT
through the drivers. With 16 periods (6.5 ns) the error stayed small. Shortened
to 8 periods (3.3 ns), the same 0.5 ns weighed twice as much, and state 4 read
-7.970 dB where the settled state reads -7.942 dB.

The figures come from `signoff sim signoff/eskarn.toml function --corner tt
--samples 0 -j 1 --at max_step=4p`, whose state 4 was then taken again by the
budget code's own Fourier window, 8 periods at a time, from 4 ns after the
ATT4 edge to the ATT5 edge. Every window that ended before the ATT5 edge gave
-7.942 to -7.944 dB, and the one that reached 0.3 ns into it gave -7.958 dB.
The long form of the bench (25 ns a state, 16 periods) gave -7.932 dB, so its
state figures carried the same error, at about a third of the size.

The reader now ends each state where any pin leaves its rail by more than 1 %
of VDD, and skips the edge. The pins follow their sources within 0.02 ns, so
the window ends about 0.01 ns after the edge starts. The known-answer case
tests/cases/function_short couples a 1 mV step into the output during each
edge. The old reader read state 3 of that case 0.17 dB high, and the new one
reads every state within 0.01 dB. gain_db, the state-0 figure that the rows
judge, moved by less than 0.001 dB at tt, because the state-0 window in either
form ends on the ATT1 edge, whose coupling into the 0 dB path is small.
