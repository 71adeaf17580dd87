// hortrack model numbers from the +params file and from plusargs, for a module body

// Every module that includes this file gets its own copy of the numbers, so
// there is no include guard.

localparam int INPUT = 0, TRACK = 1, HELD = 2, OUTPUT = 3;
localparam int P = 0, N = 1;
localparam int ORDER = 5;

real step_s;

// terms[block][half][k] is the k-th order term around x0, terms[..][..][0]
// the level at x0
real x0[4][2];
real terms[4][2][ORDER + 1];
real pole_hz[4];

// terms of each half by which a moving gate's held value departs from the
// still transfer, d the gate's distance from the held x0: a sampling instant
// delay0 + delay1 d + delay2 d^2 seconds after the clock's falling edge, a
// term slope2 in the slope's square, and a lag curve0 + curve1 d + curve2 d^2
// (s^2) along the gate's curvature
real delay[2][3];
real slope2[2];
real curve[2][3];

real trim_offset, gain_mid;
real trim_weight[6], gain_weight[6];

string param_names[$];
real param_values[$];

function automatic int param_index(string name);
  foreach (param_names[i])
    if (param_names[i] == name)
      return i;
  return -1;
endfunction

function automatic real param(string name);
  return param_values[param_index(name)];
endfunction

function automatic string term_name(int block, int half, int power);
  string blocks[4], halves[2];
  blocks = '{"input", "track", "held", "output"};
  halves = '{"p", "n"};
  if (power == 0)
    return {blocks[block], "_", halves[half], "_y0"};
  return $sformatf("%s_%s_a%0d", blocks[block], halves[half], power);
endfunction

task automatic read_params;
  string blocks[4], halves[2], required[$];
  string path, line, name, rest;
  real value;
  int file, number, count;
  bit known;

  // required names
  blocks = '{"input", "track", "held", "output"};
  halves = '{"p", "n"};
  required.push_back("step_s");
  foreach (blocks[b]) begin
    foreach (halves[h]) begin
      required.push_back({blocks[b], "_", halves[h], "_x0"});
      for (int k = 0; k <= ORDER; k++)
        required.push_back(term_name(b, h, k));
    end
    if (b != HELD)
      required.push_back({blocks[b], "_pole_hz"});
  end
  foreach (halves[h]) begin
    for (int k = 0; k < 3; k++)
      required.push_back($sformatf("held_%s_delay%0d", halves[h], k));
    required.push_back($sformatf("held_%s_slope2", halves[h]));
    for (int k = 0; k < 3; k++)
      required.push_back($sformatf("held_%s_curve%0d", halves[h], k));
  end
  required.push_back("trim_offset");
  required.push_back("gain_mid");
  for (int i = 0; i < 6; i++) begin
    required.push_back($sformatf("trim_weight%0d", i));
    required.push_back($sformatf("gain_weight%0d", i));
  end

  if (!$value$plusargs("params=%s", path))
    $fatal(1, "hortrack parameters: +params=PATH is missing");
  file = $fopen(path, "r");
  if (file == 0)
    $fatal(1, "hortrack parameters: can't open %s", path);

  // name value pairs
  param_names.delete();
  param_values.delete();
  number = 0;
  while ($fgets(line, file)) begin
    number++;
    count = $sscanf(line, "%s %f %s", name, value, rest);
    if (count <= 0 || name.substr(0, 0) == "#")
      continue;
    if (count != 2)
      $fatal(1, "hortrack parameters: %s line %0d is not a name and a number", path, number);
    if (param_index(name) >= 0)
      $fatal(1, "hortrack parameters: %s line %0d gives %s again", path, number, name);
    known = 0;
    foreach (required[i])
      known |= required[i] == name;
    if (!known)
      $fatal(1, "hortrack parameters: %s line %0d has the unknown name %s", path, number, name);
    param_names.push_back(name);
    param_values.push_back(value);
  end
  $fclose(file);
  foreach (required[i])
    if (param_index(required[i]) < 0)
      $fatal(1, "hortrack parameters: %s has no %s", path, required[i]);

  step_s = param("step_s");
  foreach (blocks[b]) begin
    foreach (halves[h]) begin
      x0[b][h] = param({blocks[b], "_", halves[h], "_x0"});
      for (int k = 0; k <= ORDER; k++)
        terms[b][h][k] = param(term_name(b, h, k));
    end
    pole_hz[b] = b == HELD ? 0.0 : param({blocks[b], "_pole_hz"});
  end
  foreach (halves[h]) begin
    for (int k = 0; k < 3; k++) begin
      delay[h][k] = param($sformatf("held_%s_delay%0d", halves[h], k));
      curve[h][k] = param($sformatf("held_%s_curve%0d", halves[h], k));
    end
    slope2[h] = param($sformatf("held_%s_slope2", halves[h]));
  end
  trim_offset = param("trim_offset");
  gain_mid = param("gain_mid");
  for (int i = 0; i < 6; i++) begin
    trim_weight[i] = param($sformatf("trim_weight%0d", i));
    gain_weight[i] = param($sformatf("gain_weight%0d", i));
  end
endtask

// Number from +name=VALUE, or the fallback when it is not given
function automatic real plusarg_number(string name, real fallback);
  string text, rest;
  real value;
  if (!$value$plusargs({name, "=%s"}, text))
    return fallback;
  if ($sscanf(text, "%f%s", value, rest) != 1)
    $fatal(1, "+%s=%s is not a number", name, text);
  return value;
endfunction
