// =============================================================================
// raglo_sdm.sv  Stand-in module for the synth logic bench tests
// =============================================================================

module raglo_sdm;
endmodule
