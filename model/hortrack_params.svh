// hortrack model numbers from the +params file and from plusargs, for a module body

// Every module that includes this file gets its own copy of the numbers, so
// there is no include guard.

localparam int INPUT = 0, TRACK = 1, HELD = 2, OUTPUT = 3;

real step_s;
real x0[4], y0[4], a1[4], a2[4], a3[4], pole_hz[4];
real trim_offset;
real trim_weight[6];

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

task automatic read_params;
  string blocks[4], fields[6], required[$];
  string path, line, name, rest;
  real value;
  int file, number, count;
  bit known;

  // required names
  blocks = '{"input", "track", "held", "output"};
  fields = '{"x0", "y0", "a1", "a2", "a3", "pole_hz"};
  required.push_back("step_s");
  foreach (blocks[b])
    foreach (fields[f])
      if (b != HELD || fields[f] != "pole_hz")
        required.push_back({blocks[b], "_", fields[f]});
  required.push_back("trim_offset");
  for (int i = 0; i < 6; i++)
    required.push_back($sformatf("trim_weight%0d", i));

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
    x0[b] = param({blocks[b], "_x0"});
    y0[b] = param({blocks[b], "_y0"});
    a1[b] = param({blocks[b], "_a1"});
    a2[b] = param({blocks[b], "_a2"});
    a3[b] = param({blocks[b], "_a3"});
    pole_hz[b] = b == HELD ? 0.0 : param({blocks[b], "_pole_hz"});
  end
  trim_offset = param("trim_offset");
  foreach (trim_weight[i])
    trim_weight[i] = param($sformatf("trim_weight%0d", i));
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
