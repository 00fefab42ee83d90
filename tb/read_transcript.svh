// One decision a line, as written for $readmemh, read here so that a
// garbled line or an overlong file fails the case.
task automatic read_transcript(input string path, output int length, output string error);
  int handle;
  int number;
  logic [79:0] word;
  logic [8*256-1:0] line;
  length = 0;
  error = "";
  handle = $fopen(path, "r");
  if (handle == 0) begin
    error = {"missing transcript ", path};
    return;
  end
  number = 0;
  while (error == "" && $fgets(line, handle) != 0) begin
    number++;
    if ($sscanf(line, "%h", word) != 1 || $isunknown(word))
      $sformat(error, "garbled line %0d of %s", number, path);
    else if (length == DECISIONS)
      error = {"transcript too long ", path};
    else begin
      transcript[length] = word;
      length++;
    end
  end
  $fclose(handle);
  if (error == "" && length == 0) error = {"empty transcript ", path};
endtask
