* The cells of bench clkgen
* olavex_bias
