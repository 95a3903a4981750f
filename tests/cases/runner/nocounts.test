# =============================================================================
# nocounts.test  Runner input that prints no counts
# =============================================================================

puts "no tcltest here"
