// =============================================================================
// raglo_trim.sv  Empty stand-in for the logic bench script's tests
// =============================================================================

module raglo_trim;
endmodule
