# uwb_rx benches and measurements
