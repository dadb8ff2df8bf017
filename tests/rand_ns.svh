// ------------------------------------------------------------------------------
// rand_ns.svh: seeded random delay for the sequencer's Icarus benches
// ------------------------------------------------------------------------------
// Included inside a bench module (tests/seq_bench_tb.sv, tests/seq_reset_tb.sv) that declares
// `int seed`: each call draws from that seed, so a bench's instants repeat from run to run.
// rand_ns(max_ns) gives a delay from 0 to max_ns in ps steps, as a real number of ns.
function automatic real rand_ns(input int max_ns);
  int r;
  r = $random(seed);
  if (r < 0) r = -r;
  return (r % (max_ns * 1000)) / 1000.0;
endfunction
