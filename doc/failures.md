# Design failures

Each design failure met in simulation is kept here with its cause and fix. No circuit has been simulated yet, so none is recorded.
