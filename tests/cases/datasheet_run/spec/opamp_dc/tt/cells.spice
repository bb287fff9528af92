* The cells of bench opamp_dc
* olavex_opamp, extracted by the project
* olavex_opamp
