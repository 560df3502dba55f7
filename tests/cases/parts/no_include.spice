* Top with no include of its models

.subckt bitra rf_in rf_out vss
xinput rf_in mid vss bitra_input_inductors
xoutput mid rf_out vss bitra_output_inductors
.ends bitra

.subckt bitra_input_inductors a b vss
xla a b vss bitra_part_la
.ends bitra_input_inductors

.subckt bitra_output_inductors a b vss
xlb a b vss bitra_part_lb
.ends bitra_output_inductors
