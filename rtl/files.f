rtl/suitra_pkg.sv
rtl/suitra_reset_sync.sv
rtl/suitra_registers.sv
rtl/suitra_sequencer.sv
rtl/suitra_loop_filter.sv
rtl/suitra_tap8_count.sv
rtl/suitra_lock_detect.sv
rtl/suitra_monitor.sv
rtl/suitra_noise_count.sv
rtl/suitra_code_fifo.sv
rtl/suitra_code_drive.sv
rtl/suitra_logic.sv
