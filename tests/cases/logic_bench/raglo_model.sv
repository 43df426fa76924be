// =============================================================================
// raglo_model.sv  Empty stand-in for the logic bench script's tests
// =============================================================================

module raglo_model;
endmodule
