// =============================================================================
// raglo_trim.sv  Stand-in module for the synth logic bench tests
// =============================================================================

module raglo_trim;
endmodule
