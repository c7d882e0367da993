// Liberty reading
