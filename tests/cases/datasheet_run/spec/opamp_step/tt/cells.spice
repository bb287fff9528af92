* The cells of bench opamp_step
* olavex_opamp, extracted by the project
* olavex_opamp
