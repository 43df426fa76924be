// =============================================================================
// raglo_synth_logic.sv  Stand-in module for the synth logic bench tests
// =============================================================================

module raglo_synth_logic;
endmodule
