rtl/viepp_pkg.sv
rtl/viepp_sync.sv
rtl/viepp_reset_sync.sv
rtl/viepp_prbs7_gen.sv
rtl/viepp_tx_serializer.sv
rtl/viepp_sb_sender.sv
rtl/viepp_sb_receiver.sv
rtl/viepp_sb_requester.sv
rtl/viepp_tx_control.sv
rtl/viepp_tx.sv
rtl/viepp_rx_deserializer.sv
rtl/viepp_prbs7_check.sv
rtl/viepp_lane_monitor.sv
rtl/viepp_word_align.sv
rtl/viepp_offset_cal.sv
rtl/viepp_deskew_search.sv
rtl/viepp_vertical_scan.sv
rtl/viepp_rx_sequencer.sv
rtl/viepp_rx_regs.sv
rtl/viepp_rx.sv
