// =============================================================================
// raglo_synth_ctl.sv  Stand-in module for the synth logic bench tests
// =============================================================================

module raglo_synth_ctl;
endmodule
