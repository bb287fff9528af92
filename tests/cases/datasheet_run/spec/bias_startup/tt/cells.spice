* The cells of bench bias_startup
* olavex_bias
