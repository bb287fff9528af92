* The cells of bench modulator
* olavex_opamp, extracted by the project
* olavex_opamp
