* The cells of bench noise
* kinrx_core, extracted by the project
* kinrx_core
