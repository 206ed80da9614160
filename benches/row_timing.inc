* row timing in 250 MHz cycles from the start of a row
* the sequencer's phase table; benches/logic.py checks the sequencer against these lines
* SAM and AZ are also asserted from row_end through power-down
.param cycle=4n
.param sample_signal=125 offset_signal=130 pixel_reset_start=135 pixel_reset_end=185
.param load=200 column_hold=300
.param signal_window_start=230 signal_window_end=1510
.param sample_reset=1570 offset_reset=1575
.param reset_window_start=1615 reset_window_end=1871
.param row_end=1875 row_length=2000
.param clear_wake_end=25 clear_pixel_start=132 clear_pixel_end=190
.param clear_reset_start=1510 clear_reset_end=1535
