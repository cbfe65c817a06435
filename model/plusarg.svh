// Real-valued plusarg reader, included inside the model and its driver.
// A plusarg that is present but fails to parse stops the run, because a
// silent default would pass for a measured figure.
function automatic real plusarg(input string name, input real fallback);
  string text;
  real value;
  if (!$value$plusargs({name, "=%s"}, text)) return fallback;
  if ($sscanf(text, "%f", value) != 1) $fatal(1, "%m: +%s=%s is not a number", name, text);
  return value;
endfunction
